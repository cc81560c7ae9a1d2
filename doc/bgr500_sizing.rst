bgr500 sizing
=============

This note gives you the bgr500 design as the sizing code draws it, the currents and unit counts it
picks, and every DC row of the specification at every corner on the schematic. The start-up,
mismatch, loop and layout work come in later notes.

The circuit
-----------

bgr500 is the current-mode bandgap of the reference paper (A Triple-Mode DC-DC Buck Converter with
DPSS Function, section III.2), where

.. code-block:: text

   VREF = (R3 / R2) * (VEB + (R2 / R1) * ln(N) * VT),   N = 8

Q1 is one ``sky130_fd_pr__pnp_05v5_W3p40L3p40`` unit on node A, and Q2 is eight units on node E2. R1
runs from node B (the port VPTAT) to E2. R2A loads A and R2B loads B. A cascoded PMOS mirror feeds
equal currents into A, B and R3, whose top is VREF. A PMOS-input amplifier with an NMOS mirror load
holds A equal to B, and its second stage MA5 sinks the current of the diode MP0, which sets the
mirror's gate line VBP. The tail MPT is a copy of the mirror, so the core biases itself.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - 0 V
   * - VREF
     - output
     - 500 mV, drives gates only
   * - VPTAT
     - test output
     - node B
   * - VBP
     - test output
     - the mirror gate line

The cascode gate VBC comes from a stack of two PMOS diodes, MPBA and MPBC, which MNB loads with a
copy of the first stage's diode current. The mirror devices therefore sit at a source-drain voltage
close to their own VSG, as MP0 does, which keeps the copy accurate over supply.

The start-up device MSN and the Miller capacitor CC across MA5 are chosen in the start-up study
(``doc/bgr500_startup.rst``). MSN is four series 0.42/20 um NMOS segments from VBP to VSS with the
gate on VBC, and CC is a 32 x 32 um MiM capacitor of 2.07 pF, a first cut that the loop study sizes.

R2A is three units longer than R2B (3.4%). In the dead zone, where both PNPs are off, that lifts VA
above VB, which the amplifier answers with more current (design review, second review, case 1). The
sizing code carries this imbalance in every estimate, and the R2 sweep below simulates it.

Running the sizing
------------------

``make`` and ``make check`` run ``gadmo size bgr500 --n 8 --iq 2u > build/bgr500.sizing.json``. The
sizing reads four committed tables and works in this order.

#. It takes 15% of the request as a reserve for n-well leakage, the start-up device and mismatch,
   and splits the rest into currents: one share for each of the three branches, 2/3 for MP0, 1/2
   for the tail and 1/4 for the cascode bias.
#. It sizes R1 for the PTAT half of a branch at 27 C, solves the core with an ideal amplifier and
   mirror against the PNP table, and scales the unit by the ratio of the solved branch current to
   the one it asked for. The resistor table turns that unit into a length, rounded to 0.1 um.
#. It takes the R2B count from the committed sweep of the schematic (below), and refuses a sweep
   table made for another N, unit length or R1 count.
#. It sets R3 for 500 mV at 27 C, and computes its estimates of VREF, the box TC as simulated and
   with the declared resistor TC, the supply current (typical, and the worst over the three
   resistor corners and -40, 27 and 125 C in both views, with MSN's worst running current from the
   start-up study added) and the charge on VBP with the time to move it.
#. It refuses N that the PNP array cannot place as a common centroid, a request whose worst
   supply-current estimate exceeds 2.7 uA, and a start-up study in which MSN's running current
   reaches a quarter of MP0's.

.. list-table::
   :header-rows: 1

   * - Table
     - Generator
     - Holds
   * - ``res_unit.csv``
     - ``make probe-tables`` (``probes/res_unit.sp``)
     - one 1.41 um and one 0.35 um xhigh_po unit against length at 27 C, at nominal, high and low
       resistance
   * - ``pnp_veb.csv``
     - ``make probe-tables`` (``probes/pnp_veb.sp``)
     - VEB of one PNP unit from 1 nA to 10 uA and from -40 to 125 C at tt
   * - ``bgr500_r2_sweep.csv``
     - ``make sweep-tables`` (``probes/r2_sweep.py``)
     - the box of the schematic at every corner for three R2B counts, from the tc and rtc benches
   * - ``bgr500_startup_study.csv``
     - ``make startup-study`` (``probes/startup_study.py``)
     - MSN's currents and both start-up figures of each studied connection (``doc/bgr500_startup.rst``)

Currents and devices
--------------------

All figures in this section are printed by ``gadmo size bgr500 --n 8 --iq 2u``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Why
   * - branch current (A, B, VREF each)
     - 0.385 uA
     - 85% of 2 uA over 4.42 shares
   * - MP0, second stage
     - 0.257 uA
     - 2/3 of a branch, from MP0 of W = 8 um against 12 um
   * - first-stage tail
     - 0.192 uA
     - 1/2 of a branch
   * - cascode bias
     - 0.096 uA
     - 1/4 of a branch, MNB copies half the tail
   * - unit resistor
     - 24.9 um of 1.41 um xhigh_po, 36.83 kohm
     - R1 for the PTAT half of a branch at 27 C
   * - R1, R2A, R2B, R3
     - 8, 91, 88, 35 units
     - R1 of 8 units (design review B2), R2B from the sweep, R2A three units more, R3 for 500 mV

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W / L (um)
     - Segments in series
     - Role
   * - MPA, MPB, MPO
     - pfet_g5v0d10v5
     - 12 / 20
     - 3
     - mirror into A, B and R3
   * - MCA, MCB, MCO
     - pfet_g5v0d10v5
     - 12 / 20
     - 1
     - cascodes
   * - MP0
     - pfet_g5v0d10v5
     - 8 / 20
     - 3
     - diode that sets VBP
   * - MPT
     - pfet_g5v0d10v5
     - 6 / 20
     - 3
     - first-stage tail
   * - MPBA
     - pfet_g5v0d10v5
     - 3 / 20
     - 3
     - upper diode of the cascode bias
   * - MPBC
     - pfet_g5v0d10v5
     - 12 / 20
     - 1
     - lower diode of the cascode bias
   * - MI1, MI2
     - pfet_g5v0d10v5
     - 40 / 8
     - 1
     - input pair
   * - ML1, ML2
     - nfet_g5v0d10v5
     - 4 / 20
     - 1
     - first-stage load
   * - MA5
     - nfet_g5v0d10v5
     - 12 / 20
     - 1
     - second stage
   * - MNB
     - nfet_g5v0d10v5
     - 4 / 20
     - 1
     - sink of the cascode bias
   * - MSN
     - nfet_g5v0d10v5
     - 0.42 / 20
     - 4
     - start-up from VBP to VSS, gate on VBC

The mirror segments and the input pair are first choices too. The mismatch issue sizes them from
the sensitivities of VREF.

Centring R2/R1
--------------

ngspice drops the temperature coefficients that the kit declares for the xhigh_po body, so the
``tc`` row sees resistors that do not move, while the ``tc_rtc`` row sees the declared body, which
falls 22% from 25 to 125 C. The two rows pull R2/R1 in opposite directions. ``make sweep-tables``
drew the schematic for R2B of 87, 88 and 89 units (R1 stays at 8), ran the ``tc`` and ``rtc``
benches at all five corners through ``signoff sim``, and wrote the box of each. The worst corner of
each view gives these two curves.

.. list-table::
   :header-rows: 1

   * - R2B (R2/R1)
     - R3
     - tc, worst corner
     - tc_rtc, worst corner
     - worst of both
   * - 87 (10.875)
     - 35
     - 52.3 ppm/C (fs_cold)
     - 19.8 ppm/C (sf_hot)
     - 52.3 ppm/C
   * - 88 (11.0)
     - 35
     - 38.0 ppm/C (fs_cold)
     - 32.4 ppm/C (sf_hot)
     - 38.0 ppm/C
   * - 89 (11.125)
     - 36
     - 25.9 ppm/C (fs_cold)
     - 48.8 ppm/C (sf_hot)
     - 48.8 ppm/C

One unit of R2B moves the simulated box by about 13 ppm/C and the declared box by about 15 ppm/C
the other way. The sizing takes the count with the least worst of both views, 88 units. Both rows
then have at least 12 ppm/C of margin before offset and mismatch, and the two curves would cross
near R2B = 88.2, at about 36 ppm/C. A finer ratio needs more units in R1, which the mismatch issue
may weigh against area. The ideal-core estimate of the sizing code put the balance at 88 as well.

DC rows on the schematic
------------------------

Every figure below is from ``signoff run signoff/bgr500.toml`` in the work tree of the commit that
brought the start-up study (``build/signoff/bgr500/spec/values.csv``), except the line row, which
comes from ``signoff sim signoff/bgr500.toml line --schematic`` after the line deck's last change in
that commit. Each cell is the corner's worst figure over the row's ``at`` points. signoff judges these
rows on the schematic until the layout exists, and lists each row itself as open because bgr500 has
no layout yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
     - Least margin
   * - ``vref``, VREF at 27 C
     - 480 to 520 mV
     - 496.03
     - 496.51
     - 495.55
     - 494.74
     - 496.76
     - 14.74 mV
   * - ``tc``, box TC as simulated
     - at most 50 ppm/C
     - 36.0
     - 37.4
     - 32.5
     - 33.4
     - 33.3
     - 12.6 ppm/C
   * - ``iq``, supply current, worst of -40, 27, 125 C and 3.0, 3.6 V
     - at most 3 uA
     - 1.707
     - 1.486
     - 2.006
     - 2.003
     - 1.487
     - 0.994 uA
   * - ``line``, VREF change from 3.0 to 3.6 V, worst of -40, 27, 125 C
     - at most 3 mV
     - 0.188
     - 0.128
     - 0.244
     - 0.067
     - 0.400
     - 2.600 mV
   * - ``tc_rtc``, box TC with the declared resistor TC
     - at most 50 ppm/C
     - 30.2
     - 31.0
     - 30.5
     - 32.4
     - 32.2
     - 17.6 ppm/C
   * - ``iq_rtc``, supply current with the declared resistor TC, worst as for iq
     - at most 3 uA
     - 2.190
     - 1.943
     - 2.525
     - 2.520
     - 1.945
     - 0.475 uA

The line figures at 125 C (0.07 to 0.40 mV) come from MSN, whose running current at 125 C grows with
the supply and takes a share of MA5's current. With the previous tail connection they were a few uV
at every point.

Estimates against the schematic
-------------------------------

``tests/test_sizing.py`` compares the sizing code's estimates at tt, 27 C with ``signoff sim`` of the
op and tc benches on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 27 C
     - Sizing estimate
     - Schematic
     - Test tolerance
   * - VREF
     - 495.66 mV
     - 496.03 mV
     - 2%
   * - supply current
     - 1.698 uA
     - 1.703 uA at 3.0 V
     - 10%
   * - box TC as simulated
     - 37.2 ppm/C
     - 36.3 ppm/C
     - 30%
   * - box TC with the declared resistor TC
     - 29.8 ppm/C
     - 30.2 ppm/C (rtc bench)
     - lower than the simulated box, as the rtc bench shows

The estimate takes an ideal amplifier and mirror and the tt PNP table. The supply estimate and the
schematic differ by the systematic error of the mirror copies.

A second simulation checks the line figure, in ``tests/test_benches.py``. A dc sweep of VDD from 3.0
to 3.6 V in 50 mV steps at tt, 27 C gave a VREF span of 3.85 uV, where the line bench printed
0.004 mV.

What differs from the plan
--------------------------

- A 1.41 um unit of 24 um is 35.5 kohm in the combined model set (``make probe-tables``), not the
  plan's 38 kohm. The sizing reads the table, and the unit is 24.9 um.
- The PNP's VEB moves with the resistor corner, because the kit scales the PNP's saturation current
  by a parameter (sw_rdp) that the resistor corner files set. At 0.2 uA and 27 C it lies 4.1 mV
  above tt at ss_cold and 6.3 mV below at sf_hot (``pnp_veb_corners.csv``). The sizing's estimates use the tt table,
  while the sweep and the rows simulate every corner.
- The cascode sink MNB leaves saturation with slow PMOS at -40 C and 3.0 V. VBC is 0.045 V at
  ss_cold and 0.021 V at the sf_hot corner moved to -40 C, against 0.49 V at tt (the op decks of
  the iq row, rerun with VBC printed). The cascodes keep their bias, since VBC then follows the
  diode stack, and every row is met there. A lower stack is a choice for the mismatch issue.

Open items
----------

- The zero state is a DC solution of this schematic. With gmin stepping switched off, the tc deck
  at tt settled there by source stepping at 5 of its 10 temperatures (45, 27, -10, -25 and -40 C),
  and found the running state at the other five. With mismatch switched on, 77 of the 250 samples
  of the ``vref_sigma`` row settle there in the op bench (16 at tt, 28 at ss_cold, 2 at ff_hot, 7
  at sf_hot and 24 at fs_cold), which voids them. These counts were taken with the tail connection
  of MSN that this note first drew. The start-up study (``doc/bgr500_startup.rst``) replaced it and
  gives the counts with the chosen connection.
- The decks set node A and the Q2 emitter E2 with ``.nodeset`` besides the ports, because ngspice
  once settled with E2 at -5.5e8 V from a far start. The layout must label both nets so that the
  decks still find them after extraction.
