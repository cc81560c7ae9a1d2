* Resistance of one xhigh_po unit against length
* Include one corner's signoff header
.include header.spice
.param len=24

* Force current into r0
I141 0 a141 dc 1u
X141 a141 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={len} mult=1 m=1
I035 0 a035 dc 1u
X035 a035 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={len} mult=1 m=1

.control
* Take the table at 27 C and 1 uA. The other points show that 0.1 uA gives the same ohms, and that the
* unit does not move with temperature, because ngspice drops the declared tc of the behavioural body resistor.
* Name the loop variable celsius, since ngspice takes a variable named temp for the option.
set lengths = ( 10 15 20 22 24 25 26 27 28 30 35 40 )
set celsius_list = ( 27 -40 125 )
set currents = ( 1e-6 1e-7 )

* Echo the plan
echo "plan devices sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_0p35"
echo plan lengths $lengths
echo plan temps $celsius_list
echo plan currents $currents

* Sweep length, current and temperature
* Name the plot on each value line, so that a failed op that leaves an old plot behind is caught.
foreach len $lengths
  alterparam len=$len
  reset
  foreach current $currents
    alter I141 dc=$current
    alter I035 dc=$current
    foreach celsius $celsius_list
      option temp=$celsius
      op
      let ohms141 = v(a141) / $current
      let ohms035 = v(a035) / $current
      echo "unit sky130_fd_pr__res_xhigh_po_1p41 length $len temp $celsius current $current ohms $&ohms141 plot $curplot"
      echo "unit sky130_fd_pr__res_xhigh_po_0p35 length $len temp $celsius current $current ohms $&ohms035 plot $curplot"
    end
  end
end
echo "done"
.endc
.end
