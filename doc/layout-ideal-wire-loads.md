# Layout: LVS against a schematic with estimated wire loads

The first LVS run of the drawn output stack failed before any comparison, because the schematic
still held the ideal capacitors of its wire-load estimate (8 fF on each segment's drain, 4 fF on
x and y, 20 fF on the joined drains and 10 fF on OUT). An ideal element has nothing to match in
the layout.

Once the block is drawn, its extraction carries the real wiring, so we removed the estimate from
`cells/output_stack.sp`. The schematic now holds only the kit's devices, and the top-level rows
simulate the extracted block through its layout key in `signoff/ocostack.toml`. A schematic run
of the stack (`--schematic`) no longer includes any wiring.
