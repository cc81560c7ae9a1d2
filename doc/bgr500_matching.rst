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

The resize keeps the gate area on VBP and changes what each device is made of.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Why
   * - MPA, MPB, MPO (and MP0, MPT, MPBA as their shares)
     - 3 series segments of 12/20
     - 6 series segments of 6/20
     - at the same gate area the overdrive doubles, so the current sigma halves
   * - MI1, MI2
     - 40/8
     - 100/20
     - the offset falls as the root of the area
   * - ML1, ML2, MNB
     - 4/20
     - 6 series segments of 4/20
     - the load's transconductance falls and its area grows
   * - CC
     - 32 x 32 um MiM (2.07 pF)
     - 68 x 68 um MiM (9.29 pF)
     - 60 degrees of margin at ss_cold and ff_hot, see below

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

The committed tables come from a run of ``make mismatch-tables`` after the decks gained the full
nodeset and before they gained the 1e15 ohm shunt (see the sigma row below). Its Monte Carlo voided 3
samples at ss_cold and 1 at fs_cold on the resistor model's overflow, where ``signoff run`` now voids
none. A rerun with the shunt stops at tt, where the sensitivity step run starts 6 uV from signoff's
nominal op against the 2 uV that the generator allows, and at ff_hot, where the step run, started
from the base point's full nodeset, settled at VREF = 1.43 V (``tests:mismatch_tables_rerun``).

The estimate lies 4 to 6% below the Monte Carlo at every corner. Two tests hold them together.
``tests/test_matching.py`` compares the estimate at tt with the 50-sample sigma of the same netlist
within 25%, and the resistor share with the resistor-only Monte Carlo within 25% (design review
B1). A third test fails when any of the three tables was made from another netlist than the one the
build draws.

The sigma row
-------------

``signoff run signoff/bgr500.toml`` meets ``vref_sigma`` on the schematic at every corner, with no
void sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - VREF sigma of 50 samples (mV)
     - 2.90
     - 2.98
     - 3.02
     - 3.02
     - 2.99

The row's limit is 4 mV. The worst corner is 24% under it, and the sigma is about 1% over the plan's
3.0 mV design target at ff_hot and sf_hot.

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
     - at ss_cold the zero state is a DC solution (``tests:bgr500_zero_state``). With the partial
       nodeset 8 of 50 samples of a ``signoff sim`` of the op bench settled there, although those
       samples start on the 1 ms ramp, and with the full one, 1 of 50 (sample 42 in ``signoff run
       signoff/bgr500.toml``). A run that still lands outside the band is void as before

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

The broken-loop run sized CC. At 68 x 68 um (9.29 pF) it gives 60.4 degrees at ss_cold and 65.6 at
ff_hot, and the stretch row ``loop_pm`` of the port bench reads 57.5 to 74.1 degrees at the five
corners in ``signoff run signoff/bgr500.toml``, worst at fs_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``loop.pm_deg`` (deg)
     - 66.0
     - 64.1
     - 70.3
     - 74.1
     - 57.5

The port bench reads 2 to 5 degrees more than the broken-loop run at the same corner (the table
below), and its crossover 21 to 29% higher, since its two-pole model leaves out the loop's higher
poles.

.. include:: bgr500_loop_tables.rst

``tests/test_openloop.py`` holds the double injection to model loops of known margin within 0.5
degrees, shows that the voltage injection alone reads a loop that never crosses 1 when the driver has
1 Mohm of output resistance, and runs the port bench against the broken-loop run at ss_cold, which
must agree within 10 degrees. ``tests/test_loop.py`` holds the step fit to generated responses of
known loops, a case on each side of 45 degrees among them.

A larger CC pulls more of the start-up ramp into NO, and the start-up charge of VBP grows from 10.9
to 18.1 pC (``gadmo size bgr500``). In ``signoff run signoff/bgr500.toml``
``startup_1ms`` stays met (18.7 to 51.6 us at the 15 points) and so does ``startup_1ms_mc`` (20.9 to
21.7 us in the 50 samples). After the 10 us ramp the core now starts at 9 of the 15 points and in all
50 ss_cold samples, against 4 points and no sample with the 2 pF capacitor, but only ``sf_hot`` at
-40 C meets 100 us (88.3 us). The samples take 198 to 256 us, and both 10 us rows stay listed as out of
reach with one start-up device.

Supply rejection
----------------

``signoff run signoff/bgr500.toml`` prints ``psrr.psrr_1k_db`` of 15.3 to 19.2 dB at the five
corners, under the 40 dB of the stretch row ``psrr_1k``.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``psrr_1k_db`` (dB)
     - 17.4
     - 16.9
     - 17.5
     - 15.3
     - 19.2

The same run's ``psrr_10k_db`` lies between -3.0 and -0.6 dB, so supply ripple near the loop's
crossover reaches VREF undamped, and slightly amplified. Filter the supply of bgr500 if your
controller's supply carries ripple in that band.

VBP must follow VDD for the mirror currents to stay still, and CC ties it to NO, which the first
stage holds to VSS. So the larger CC that the margin needs lets more supply ripple into the mirror
above the loop's crossover, and the loop gain left at 1 kHz (under 20 dB at ss_cold) cannot take it
out. The same bench, through ``signoff sim`` on copies of the netlist, gave 29.6 to 30.1 dB at tt,
ss_cold and ff_hot on the netlist of commit a63e661 with its 2 pF, and on the resized netlist before
the R2 count moved by one unit, 16.9 to 19.2 dB at all five corners with 9.3 pF and 20.9 to 25.1 dB
with a 50 um capacitor and 1 Mohm in series. No compensation studied reaches the 40 dB stretch row.

Noise
-----

``signoff run signoff/bgr500.toml`` prints ``noise.vn_uvrms`` of 84.4 to 118.0 uV rms from 0.1 to
10 Hz. The stretch row ``noise`` has no limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - ``vn_uvrms`` (uV rms)
     - 93.1
     - 99.0
     - 84.4
     - 118.0
     - 85.4

In a ``signoff sim`` of the noise bench at tt, Q1 gave 64% of the noise power and the eight Q2 units
36%, almost all of it base-current flicker noise (the kit's PNP has kf = 4.9e-11, af = 1.3). The
post step prints the largest contributions in ``post.log``. ``tests/test_ac.py`` holds the integral
to a hand integration of a flat spectrum, 100 nV/sqrt(Hz) from 0.1 to 10 Hz giving 0.3146 uV, so a
wrong band or a missing square root fails.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so ``.noise`` reads low or nan with
such a switch. The noise deck sets ``sqrnoise``, which keeps each density a signed power, writes every
device's integrated contribution, and gives no figure when any of them is negative. No device of
bgr500 is a fully-on switch: every NMOS is 20 um long with its gate at or below 1.14 V, and no
contribution was negative at any corner. ngspice gives the kit's behavioural xhigh_po bodies no
noise. Linear bodies added about 1.2 uV rms in quadrature at tt, so the figure leaves it out.
