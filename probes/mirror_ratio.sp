* Mirror current ratio: every drain held at 1.5 V, VBP set for 0.36 uA in OUT1, cascode gates on VSS
XDUT out1 out2 out3 vbp vbc vdd mirror
Vdd vdd 0 {vdd}
Vbp vbp 0 {vdd - 1.3}
Vbc vbc 0 0
Vout1 out1 0 1.5
Vout2 out2 0 1.5
Vout3 out3 0 1.5

* Sweep VBP down from the 3.3 V supply of tt, the one corner this deck is for, and read all three currents
* where OUT1 carries 0.36 uA
.control
dc Vbp 3.3 1.0 -0.001
let iout1 = i(Vout1)
let iout2 = i(Vout2)
let iout3 = i(Vout3)
meas dc vbp_v find v(vbp) when iout1=0.36u
meas dc out1 find iout1 when iout1=0.36u
meas dc out2 find iout2 when iout1=0.36u
meas dc out3 find iout3 when iout1=0.36u
let out1_na = out1 * 1e9
let out2_na = out2 * 1e9
let out3_na = out3 * 1e9
echo "vbp_v = $&vbp_v"
echo "out1_na = $&out1_na"
echo "out2_na = $&out2_na"
echo "out3_na = $&out3_na"
.endc
