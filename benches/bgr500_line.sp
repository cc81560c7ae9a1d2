* bgr500 line regulation: VREF over a supply of 3.0 to 3.6 V
* Step the source with alter so that each operating point starts from the last.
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

* Step the supply parameter and reset, so that the nodesets follow each supply. With the source altered
* alone, the nodesets of the corner's supply left ngspice in a state with VREF at 4.5 V at ss_cold and 3.6 V.
.control
foreach supply 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alterparam vdd=$supply
  reset
  op
  echo "line_point $supply $&v(vref) $&i(vdd)"
end
.endc
.end
