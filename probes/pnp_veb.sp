* VEB of one W3p40L3p40 PNP unit against current and temperature
* Include one corner's signoff header
* The table takes tt, and the other corners show the process spread of VEB.
.include header.spice

* Force emitter current, as in the core
IE 0 e dc 1u
XQ 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1

.control
* Step the current along the R10 series from 1 nA to 10 uA, so that 0.2 uA is a point of its own.
* Name the loop variable celsius, since ngspice takes a variable named temp for the option.
set celsius_list = ( -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 27 )
set currents = ( 1e-9 1.25e-9 1.6e-9 2e-9 2.5e-9 3.15e-9 4e-9 5e-9 6.3e-9 8e-9 1e-8 1.25e-8 1.6e-8 2e-8 2.5e-8 3.15e-8 4e-8 5e-8 6.3e-8 8e-8 1e-7 1.25e-7 1.6e-7 2e-7 2.5e-7 3.15e-7 4e-7 5e-7 6.3e-7 8e-7 1e-6 1.25e-6 1.6e-6 2e-6 2.5e-6 3.15e-6 4e-6 5e-6 6.3e-6 8e-6 1e-5 )

* Echo the plan
echo plan temps $celsius_list
echo plan currents $currents

* Sweep temperature and current
* Name the plot on each value line, so that a failed op that leaves an old plot behind is caught.
foreach celsius $celsius_list
  option temp=$celsius
  foreach current $currents
    alter IE dc=$current
    op
    let veb = v(e)
    echo "veb temp $celsius current $current volts $&veb plot $curplot"
  end
end
echo "done"
.endc
.end
