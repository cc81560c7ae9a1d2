bgr500 matching, loop, supply rejection and noise
=================================================

This note gives you the matched devices of bgr500 and the sigma of VREF that they leave, the
compensation of its loop and how the margin is read, and the supply rejection and noise of the
schematic. Every figure names the run that made it. Three generators make the tables that this note
includes, each outside CI, on the schematic of this commit.

.. list-table::
   :header-rows: 1

   * - Command
     - What it writes
   * - ``make mismatch-tables``
     - ``gadmo/sizing/tables/bgr500_sensitivity.csv``, ``bgr500_mismatch_mc.csv`` and
       ``bgr500_mismatch_mc_resistors.csv``, then ``doc/bgr500_matching_tables.rst``
       (``probes/mismatch_tables.py``)
   * - ``make loop-study``
     - ``doc/bgr500_loop_tables.rst`` (``probes/loop_study.py``)
   * - ``make sweep-tables``
     - ``gadmo/sizing/tables/bgr500_r2_sweep.csv``, which the resize moved by one R2 unit

The matched devices
-------------------

The first schematic gave 7.1 to 7.4 mV of VREF sigma in a 50-sample Monte Carlo at the four corners
without voids (``signoff sim signoff/bgr500.toml op --schematic --samples 50`` on the netlist of
commit a63e661), almost twice the 4 mV row. A prototype of the sensitivity run at tt (not kept)
put 4.8 mV of it in the input pair (40/8), 4.5 mV in the first-stage load (4/20) and 2.6 mV in the mirror
(three segments of 12/20), which is design review R4. The offset of the pair reaches VREF about
5 times over, because it adds to the 54 mV of VT ln 8 across R1.

The resize kept the gate area on VBP and changed what each device is made of. The start-up redesign
that followed (``doc/bgr500_startup.rst``) kept these sizes, removed the cascode bias branch and
changed the compensation.

.. list-table::
   :header-rows: 1

   * - Device
     - First schematic
     - Now
     - Why
   * - MPA, MPB, MPO (and MP0, MPT as their shares)
     - 3 series segments of 12/20
     - 6 series segments of 6/20
     - at the same gate area the overdrive doubles, so the current sigma halves
   * - MI1, MI2
     - 40/8
     - 100/20
     - the offset falls as the root of the area
   * - ML1, ML2
     - 4/20
     - 6 series segments of 4/20
     - the load's transconductance falls and its area grows
   * - CC
     - 32 x 32 um MiM (2.07 pF) from NO
     - 50 x 50 um MiM (5.03 pF) behind 32 unit resistors (1.18 Mohm) from NO
     - the loop study below

The series segments of one device do not share its sensitivity equally. The segment at the drain
end, which carries the saturated part of the channel, holds more than the others (MPB_5 leads the
mirror rows in the table below).

Sensitivities and the sigma budget
----------------------------------

``probes/mismatch_tables.py`` puts a 0 V source in series with the gate of every MOS instance, one at
the bottom of each resistor string, and makes the PNP's ``mm_is`` and ``mm_bf`` parameters of a copy
of the kit's subcircuit. It steps each by plus and minus 1 mV or 1%, takes the central difference of
VREF, and multiplies by the sigma that the kit draws for that device: sw_mm_vth0 over the root of the
gate area for a MOS (12 mV um for the thick PMOS, 8.2 mV um for the thick NMOS), 4.64% um over the
root of the area for one resistor body, and the PNP's is and bf terms. The sizing code
(``gadmo size bgr500``) reads the table and prints the root sum of squares at each corner, and it
refuses a design whose worst corner is estimated above the plan's 3.0 mV target.

The Monte Carlo column is signoff's own op bench with 50 fixed-seed samples at each corner. The
resistor-only column is the same 50 samples at tt with every mismatch coefficient but the resistor
body's set to 0 in a copy of the kit's global parameters.

.. include:: bgr500_matching_tables.rst

The committed tables come from ``make mismatch-tables`` on the schematic of this commit, in 494 s on
3 cores, and no sample of its Monte Carlo is void. Its first rerun on the redesign stopped at tt,
where the sensitivity run, started from the base point's full nodeset, settled at VREF = 0.3858 V.
A nodeset on both ends of each inserted 0 V source caused it. With those far ends left out of the
nodeset, every corner's base point lands within 2 uV of signoff's nominal op, and each corner's 192
steps take 30 to 42 s where they took 7 minutes.

The estimate lies 1.2 to 6.1% above the Monte Carlo at every corner, and the input pair leads the
budget at tt with 1.98 mV, followed by the B mirror (1.09 mV) and the first-stage load (0.94 mV). Two
tests hold the estimate and the Monte Carlo together. ``tests/test_matching.py`` compares the
estimate at tt with the 50-sample sigma of the same netlist within 25%, and the resistor share with
the resistor-only Monte Carlo within 25% (design review B1). A third test fails when any of the three
tables was made from another netlist than the one the build draws.

The sigma row
-------------

``signoff run signoff/bgr500.toml`` in the 2-core clean-clone CI run of commit 0153c99 meets
``vref_sigma`` on the schematic at every corner, with no void sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - VREF sigma of 50 samples (mV)
     - 2.72
     - 2.89
     - 2.70
     - 2.73
     - 2.89

The row's limit is 4 mV. The worst corner is 28% under it and under the plan's 3.0 mV design target.

Three changes to the decks were needed before every sample gave a figure. Each is in the op, tc,
line, psrr, noise and loop decks.

.. list-table::
   :header-rows: 1

   * - Change
     - Why
   * - ``.nodeset`` of every node of the block, resistor strings and their model nodes included, written
       by ``make nodeset`` from the op at tt
     - with the earlier partial set, the first Newton steps overflowed the resistor model's ``^`` in 6
       of the 250 samples, and ngspice's error line voids a run
   * - ``.option rshunt=1e15``
     - with the full set, 4 of the 250 samples still overflowed. With 1e15 and with 1e16 ohm those
       samples gave the same VREF and supply current to six digits
   * - the operating point taken again by ``optran`` when the first one lies outside 0.4 to 0.6 V
     - on the resized schematic the zero state was a DC solution at ss_cold. With the partial
       nodeset 8 of 50 samples of a ``signoff sim`` of the op bench on the resized schematic of commit
       36d954b settled there, although those samples start on the 1 ms ramp, and with the full one, 1
       of 50. A run that still lands outside the band is void as before

``optran`` ramps the sources from zero over 500 us and keeps the state 1.5 ms later as the operating
point. At tt that state gave the op's VREF exactly and its supply current within 0.01%, where 500 us
after the ramp left the current 2.4% off.

The loop and its compensation
-----------------------------

The loop holds node A equal to node B through the amplifier, MA5 and the mirror gate line VBP. Its
two slow nodes are the first-stage output NO and VBP, which carries 8.8 pF of mirror gate against the
conductance of the diode MP0. The Miller capacitor CC from NO to VBP splits them.

You read the margin two ways.

.. list-table::
   :header-rows: 1

   * - Run
     - Where it breaks the loop
     - How it reads the margin
   * - broken-loop AC (``gadmo.benches.openloop``, schematic only)
     - on the mirror gate line: the gates of MPA, MPB, MPO and MPT move to a node of their own, and MA5,
       MP0 and CC stay on the driver side
     - Middlebrook's double injection, a 0 V source in series and a current into the driver side, two
       AC runs, T = (Tv Ti - 1) / (Tv + Ti + 2)
   * - port bench ``loop`` (``benches/bgr500_loop.sp``, signed off)
     - nowhere, since an extracted block is reached only through the VBP port
     - 1 nA pulled out of VBP, a fit of a constant and two modes to V(VBP), read as the two-pole loop
       whose closed-loop poles they are

The break on the mirror gate line keeps the local loop of MA5 through CC inside the amplifier. A
first try broke the loop at the gate of MA5 instead, and that break read the local loop as well,
which gave margins above 100 degrees for any CC above 4 pF.

The broken-loop run sized the compensation. ``make loop-study`` sweeps the side of CC with the 32
units of RZ, and the units of RZ with the 50 x 50 um CC, at ss_cold, ff_hot and fs_cold, the three
corners where the margin is least. Without RZ the 50 x 50 um capacitor leaves 22.6 degrees at fs_cold.
At fs_cold the margin grows with RZ up to 40 units and falls beyond, where the crossover moves out
(23.2 kHz at 32 units, 31.2 kHz at 48). The chosen 32 units give 54.8 to 69.3 degrees at the five
corners.

The stretch row ``loop_pm`` reads the port bench, which gives a figure only at ff_hot (64.1 degrees)
and sf_hot (73.9 degrees) in the 2-core CI run of commit 0153c99. At tt its 1 nA step moves VBP by
only 0.49 mV, under the bench's demand of 1000 times the noise floor. At ss_cold and fs_cold the
bench's three-mode reading of the nulled loop leaves 16.0 to 16.8% of the response unexplained, and
it gives no figure (``tests:loop_bench_nulled_loop``).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - broken-loop margin, ``make loop-study`` (deg)
     - 64.4
     - 69.3
     - 61.8
     - 69.4
     - 54.8
   * - ``loop.pm_deg`` of the port bench (deg)
     - no figure
     - no figure
     - 64.1
     - 73.9
     - no figure

.. include:: bgr500_loop_tables.rst

``tests/test_openloop.py`` holds the double injection to model loops of known margin within 0.5
degrees, and shows that the voltage injection alone reads a loop that never crosses 1 when the driver
has 1 Mohm of output resistance. Its comparison of the port bench with the broken-loop run at
ss_cold is a listed strict xfail, since the port bench refuses that corner. ``tests/test_loop.py``
holds the step fit to generated responses of known loops, a case on each side of 45 degrees among
them, and loops with a zero.

Supply rejection
----------------

``signoff run signoff/bgr500.toml`` in the 2-core clean-clone CI run of commit 0153c99 prints
``psrr.psrr_1k_db`` of 21.4 to 27.9 dB at the five corners, under the 40 dB of the stretch row
``psrr_1k``.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``psrr_100_db`` (dB)
     - 44.3
     - 43.8
     - 44.5
     - 41.3
     - 47.8
   * - ``psrr_1k_db`` (dB)
     - 24.4
     - 23.9
     - 24.5
     - 21.4
     - 27.9
   * - ``psrr_10k_db`` (dB)
     - 4.9
     - 5.0
     - 4.8
     - 3.6
     - 8.2

Supply ripple near the loop's crossover, about 10 kHz, reaches VREF with only 4 to 8 dB of
rejection. Filter the supply of bgr500 if your controller's supply carries ripple in that band.

VBP must follow VDD for the mirror currents to stay still, and CC ties it through RZ to NO, which the
first stage holds to VSS. So the capacitor that the margin needs lets supply ripple into the mirror
above the loop's crossover, and the loop gain left at 1 kHz (about 23 dB at ss_cold) cannot take it
out. The first schematic's 2 pF gave 29.6 to 30.1 dB at tt, ss_cold and ff_hot, and the resized
schematic's 9.3 pF from NO gave 15.3 to 19.2 dB. No compensation studied reaches the 40 dB stretch
row.

Noise
-----

The same run prints ``noise.vn_uvrms`` of 86.8 to 121.4 uV rms from 0.1 to 10 Hz. The stretch row
``noise`` has no limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``vn_uvrms`` (uV rms)
     - 96.0
     - 102.3
     - 86.8
     - 121.4
     - 88.1

At tt in that run the noise post step gave Q1 63.9% of the noise power and the eight Q2 units
35.8%, almost all of it base-current flicker noise (the kit's PNP has kf = 4.9e-11, af = 1.3). The
post step prints the largest contributions in ``post.log``. ``tests/test_ac.py`` holds the integral
to a hand integration of a flat spectrum, 100 nV/sqrt(Hz) from 0.1 to 10 Hz giving 0.3146 uV, so a
wrong band or a missing square root fails.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so ``.noise`` reads low or nan with
such a switch. The noise deck sets ``sqrnoise``, which keeps each density a signed power, writes every
device's integrated contribution, and gives no figure when any of them is negative. No device of
bgr500 is a fully-on switch: every NMOS is 20 um long with its gate at or below 1.14 V, and no
contribution was negative at any corner. ngspice gives the kit's behavioural xhigh_po bodies no
noise. Linear bodies added about 1.2 uV rms in quadrature at tt, so the figure leaves it out.
