* Dead-zone sign of the bgr500 core, open loop at ss_cold
* Equal currents into A and B are swept with the loop open. The amplifier raises the current
* where VA exceeds VB and lowers it where VB exceeds VA, so the sign of VA - VB below the
* operating point tells whether a start from the dead zone climbs or falls back to zero.
* Plain resistors of the plan's hand values stand in for the xhigh_po array.
.include header.spice
.param r1=307k r2=3.34Meg ka=1 kb=1

* Branch A: Q1 and R2A
IA 0 a dc 0
XQ1 0 0 a sky130_fd_pr__pnp_05v5_W3p40L3p40
R2A a 0 {r2*ka}

* Branch B: R1 into the eight Q2 units, and R2B
IB 0 b dc 0
R1 b e2 {r1}
XQ2a 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
R2B b 0 {r2*kb}

.control
* Sweep both imbalances: R2B 3% high as planned, then R2A 3% high
foreach scale 1.03 1.00
  let scale_a = 2.03 - $scale
  alterparam kb=$scale
  alterparam ka=$&scale_a
  reset
  echo "imbalance: R2A x $&scale_a, R2B x $scale"
  foreach current 10e-9 30e-9 60e-9 100e-9 150e-9 200e-9 250e-9 300e-9 360e-9 450e-9 600e-9
    alter IA dc=$current
    alter IB dc=$current
    op
    let difference = (v(a) - v(b)) * 1000
    echo "current $current A: VA - VB $&difference mV"
  end
end
.endc
.end
