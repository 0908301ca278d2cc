cascode_bias block bench
.param vmid_pct=0
vvddh vddh 0 dc {vddh}
xdut vddh vbn vbp 0 cascode_bias
.control
set num_threads=1
op
let frac_n = v(vbn)/v(vddh)
let frac_p = v(vbp)/v(vddh)
let iq = -i(vvddh)*1e6
print frac_n frac_p iq
echo "vbn_frac = $&frac_n"
echo "vbp_frac = $&frac_p"
echo "ladder_ua = $&iq"
.endc
.end
