# Dead time across the halves

- **Seen:** on the slice bench, the falling edge's dead time (gp's turn-off to gn's turn-on,
  50 % points) runs from 32 to 148 ps over the corners, VMID -3 to +3 % and 20 to 80 % duty,
  against 75 to 200 ps. At typical it is 35 ps at 50 % duty and VMID +3 %, and 118 ps at 20 %
  duty and VMID -3 %.
- **Cause, VMID:** the low half runs from VMID and the high half from VDDH - VMID, so a 3 %
  VMID error speeds one and slows the other. Each path from sp to its gate takes 150 to 250 ps
  of hv gates at 2.2 to 2.8 V, so the two move about 20 ps each, in opposite directions.
- **Cause, duty:** the coupled node x does not reach its rails within a period. At typical x
  sits 0.5 V above VMID before a rising edge at 20 % duty and 0.3 V at 80 %, and x's high level
  is 0.4 V short of VDDH at 80 % duty, which leaves pg's PMOS partly on. gp's turn-off delay
  from sp then runs from 153 ps at 20 % duty to 211 ps at 80 %.
- **Fix, not yet made:** neither delay is seen by the low half, which times gn from sp. Sensing
  the high half's turn-off across the domains, or a higher coupling ratio with a faster keeper on
  x, are the candidates. The slice rows stay listed until then.
