* bgr500 temperature sweep for the box method
* Run one operating point per temperature, from hot to cold. A dc sweep of temp restarted every
* point with gmin stepping and took four times as long.
XDUT vdd 0 vref vptat vbp bgr500
Vdd vdd 0 {vdd}
Cload vref 0 2p

* Start ngspice near the running state. A run that still settles outside 0.4 to 0.6 V is voided by the post step.
* Set node A and the Q2 emitter E2 as well, because from a far start ngspice once left E2 at -5.5e8 V,
* where R1's units pass almost no more current and Q2 is reverse biased. Set the cascode gate VBC too,
* since the start-up MSN hangs on it, and without it the Newton steps overflowed (a number near 1e+200
* out of range for ^) at tt and -40 C in the line deck and in two fs_cold mismatch samples of the op deck.
.nodeset v(vref)=0.5 v(vptat)=0.62 v(vbp)={vdd-1.4} v(xdut.a)=0.62 v(xdut.e2)=0.57 v(xdut.vbc)={vdd-2.8}

* Hold the solution to 1 uV, since reltol 1e-3 let VREF wander by 0.4 mV between runs
.option reltol=1e-6

.control
foreach temperature 125 105 85 65 45 27 10 -10 -25 -40
  option temp=$temperature
  op
  echo "tc_point $temperature $&v(vref) $&i(vdd)"
end
.endc
.end
