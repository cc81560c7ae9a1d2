* bgr500 start-up from an all-zero state
* VDD ramps from 0 V over 10 us, then over 1 ms. Each transient starts with every node at 0 V (uic)
* and runs 300 us past the end of its ramp. The post step reads the two waveforms and takes the time
* from the end of the ramp to the last entry of VREF into the 1% band around its value at the end.
XDUT vdd 0 vref vptat vbp bgr500
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Cload vref 0 2p
.param ramp=10u

* Step at most 1 us on the fast ramp and 2 us on the slow one, since the row's 100 us needs about 1 us.
* Half these steps moved the figures by at most 0.4 us at six points and took up to 2.4 times as long.
.control
tran 1u 310u uic
wrdata startup_fast.txt v(vref)
echo "startup_run fast 10e-6 300e-6"

* Run the slow ramp
alterparam ramp=1m
reset
tran 2u 1300u uic
wrdata startup_slow.txt v(vref)
echo "startup_run slow 1e-3 300e-6"
.endc
.end
