bgr500 start-up
===============

This note gives you the start-up of bgr500 as the schematic draws it: the bench and its figure, the
connections of the single start-up device MSN that were studied, the numbers that compare them, the
choice, and why the 10 us rows are not met by any of them. Every figure below names the run that
made it. The study tables are ``gadmo/sizing/tables/bgr500_startup_study.csv`` and
``bgr500_startup_samples.csv``, written by ``make startup-study`` (``probes/startup_study.py``) on
the schematic of this commit.

The resized schematic
---------------------

The study below was run on the schematic of commit a63e661, with three 12/20 mirror segments, a 40/8
input pair and a 2.07 pF CC. The matching and loop work then resized the matched devices and set CC
to 9.29 pF (``doc/bgr500_matching.rst``). The study was not run again, so its MSN currents and
connection figures are those of the earlier schematic, and the sizing still reads them. The start-up
rows of the resized schematic, from ``signoff run signoff/bgr500.toml`` on the schematic, are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Resized schematic
     - Schematic of this study
   * - ``startup_1ms``
     - met at all 15 points, 18.7 to 51.6 us
     - met at all 15 points, worst 8.77 us
   * - ``startup_1ms_mc``
     - met by all 50 samples, 20.9 to 21.7 us
     - met by all 50 samples, worst 5.21 us
   * - ``startup_10us``
     - met only at sf_hot and -40 C (88.3 us). The core starts at 9 of the 15 points and stays dead
       at tt, ff_hot and fs_cold at -40 and 27 C
     - met only at ff_hot and fs_cold at 125 C. The core stays dead at 11 of the 15 points
   * - ``startup_10us_mc``
     - every sample starts, after 198 to 256 us
     - no sample starts (300 us)

At ss_cold and -40 C VREF still overshoots, to 1.56 V at 39 us, and falls back to 0.17 V at 88 us.
It then climbs out of the dead zone, where it stayed before, and enters the band 223 us after the
ramp (the same signoff run, ``startup_fast.txt`` of that point).

The start-up bench
------------------

``benches/bgr500_startup.sp`` starts from every node at 0 V (``uic``) and ramps VDD to the corner's
supply over 10 us, then, after ``reset``, over 1 ms. Each transient runs 300 us past the end of its
ramp, with a time step of at most 0.5 us on the fast ramp and 1 us on the slow one. The deck writes
VREF of both transients with ``wrdata``, and ``gadmo bench startup`` prints the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ramp
     - What it is
   * - ``startup.fast_us``
     - 10 us
     - time from the end of the ramp to the last entry of VREF into the 1% band around its value at
       the end of the 300 us window
   * - ``startup.slow_us``
     - 1 ms
     - the same after the slow ramp

The figure is 0 when VREF is already inside the band at the end of the ramp. When VREF at the end
of the window lies outside 450 to 550 mV the core has not started, and the figure is the window
length, 300 us, so a dead core fails the 100 us rows instead of reading 0 (design review R1). One
run of both ramps takes about 16 s on one core (a ``signoff sim`` of the bench at ss_cold, 51 runs in
13 min 51 s of CPU time).

``tests/test_startup.py`` holds the figure to generated waveforms (``tests/cases/startup/``): settled
before the ramp ends gives 0, settled 50 us after it gives 50 us, never started gives 300 us, and an
entry at 110.5 us gives 100.5 us, which misses the row. Two excursions in either order give the
later one. A missing, truncated, empty or garbled waveform and a broken marker line each fail the run.

What the start-up must do
-------------------------

Besides the running state the core has a zero state (VBP at VDD, A, B and VREF at 0 V) and a dead
zone, in which a few nA flow, both PNPs are off and VA equals VB within the 3.4% that R2A adds. The
start-up device must take the core out of both at every corner, and its current must fall once the
core runs (design review B3).

At ss_cold and 3.0 V the supply leaves almost nothing for a device that can tell the states apart.
In the running state VBP sits at 1.54 V and the tail node at 2.15 V (VEB of 0.77 V plus the input
pair's VSG of 1.38 V), so any device gated between VBP and the tail is off long before the mirror
conducts. Any device gated between a VDD-referred node and A, B or VREF sees its gate voltage grow by
the 0.6 V of the supply range and by about 0.4 V of threshold spread from ss_cold to ff_hot, so a
device strong enough in the dead zone at ss_cold and 3.0 V is on in the running state at 3.6 V. This
is the plan's finding (gadmo architecture, section Start-up) and the study confirms it.

The loop also needs compensation before any transient means something. Without a capacitor the
first start-up transients of a one-off probe (not kept) settled at ff_hot into a limit cycle, with
VREF swinging between about 0.36 and 0.58 V. The schematic therefore carries a first-cut Miller
capacitor CC of 2.07 pF (32 x 32 um MiM) across MA5, with its top plate on NO and its bottom plate
on VBP. The loop study sizes it for phase margin. Its charge is part of the start-up charge below.

Connections studied
-------------------

.. list-table::
   :header-rows: 1

   * - Name
     - MSN
     - How it starts the core
   * - vbc (chosen)
     - four series 0.42/20 um NMOS from VBP to VSS, gate on VBC
     - pulls the mirror on directly while the cascode bias is asleep, and falls off as MNB wakes and
       pulls VBC down
   * - tail
     - one 0.42/20 um NMOS from VDD into the tail node, gate on VBP (the plan's second connection)
     - wakes the amplifier, whose second stage then pulls VBP down
   * - diode
     - one 0.42/20 um NMOS from VBP to VSS, gate on VBP (the plan's first connection with its gate on
       the only node that falls once the core runs at a fixed supply)
     - pulls the mirror on directly
   * - none
     - no device
     - the reference for the planted fault

Each connection keeps the rest of the schematic, CC included. The four numbers are MSN's drain
current in the zero state (VBP held at VDD, A, B and VREF held at 0 V), in the dead zone (VBP swept
down with A and B free, taken where VREF reaches 50 mV, about a tenth of the running branch), in the
running state (the op deck's start), and the shift of VREF that MSN causes, against the same core
with no MSN. Each point runs at the corner's own temperature.

MSN currents
------------

The table gives MSN's current in nA, zero state / dead zone / running, and MP0's running current
(``make startup-study``).

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - vbc
     - tail
     - diode
     - MP0
   * - tt, 3.0 V
     - 99.8 / 0.07 / 0.0
     - 148.7 / 0.0 / 0.0
     - 3885 / 1008 / 451
     - 258
   * - tt, 3.6 V
     - 321.4 / 39.7 / 0.83
     - 589.1 / 0.01 / 0.0
     - 6134 / 2346 / 993
     - 258
   * - ss_cold, 3.0 V
     - 4.0 / 0.0 / 0.0
     - 36.9 / 0.0 / 0.0
     - 4327 / 741 / 338
     - 225
   * - ss_cold, 3.6 V
     - 111.5 / 0.66 / 0.0
     - 366.1 / 0.0 / 0.0
     - 6972 / 2118 / 903
     - 224
   * - ff_hot, 3.0 V
     - 344.5 / 29.2 / 0.22
     - 347.8 / 0.17 / 0.0
     - 3270 / 1260 / 568
     - 302
   * - ff_hot, 3.6 V
     - 632.7 / 157.2 / 34.1
     - 837.3 / 39.3 / 0.0
     - 5028 / 2455 / 1061
     - 302
   * - sf_hot, 3.0 V
     - 228.8 / 7.3 / 0.01
     - 263.7 / 0.0 / 0.0
     - 3019 / 1008 / 475
     - 301
   * - sf_hot, 3.6 V
     - 458.4 / 86.9 / 9.2
     - 672.8 / 6.8 / 0.0
     - 4610 / 2029 / 911
     - 301
   * - fs_cold, 3.0 V
     - 29.3 / 0.0 / 0.0
     - 70.1 / 0.0 / 0.0
     - 4807 / 1025 / 440
     - 224
   * - fs_cold, 3.6 V
     - 223.9 / 15.1 / 0.04
     - 514.7 / 0.0 / 0.0
     - 7801 / 2721 / 1106
     - 224

The diode takes the loop over. Its running current equals MP0's at every point, so MA5 carries
nothing, and VREF settles at 747 to 2446 mV. It is no answer (B3), and it stays in the table as the
plan's first connection. The tail connection is off in the running state (at most 0.2 pA), but its
current flows into the tail and pulls nothing from VBP, and in the dead zone it is off at every
corner but ff_hot at 3.6 V. The vbc connection runs at most 34.1 nA, 0.113 of MP0's current, at
ff_hot and 3.6 V, so it stays below the quarter that B3 allows. Its running current flows inside
MP0's, and the sizing code still adds it to its worst supply estimate.

VREF shift
----------

VREF with MSN, less VREF of the same core with no MSN, at the same corner and supply (``make
startup-study``). The tail and vbc connections move VREF by at most 0.24 mV, at ff_hot and 3.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbc, 3.0 / 3.6 V
     - tail, 3.0 / 3.6 V
   * - tt
     - 0.00 / 0.01 mV
     - 0.00 / 0.00 mV
   * - ss_cold
     - 0.00 / 0.00 mV
     - 0.00 / 0.00 mV
   * - ff_hot
     - 0.00 / 0.24 mV
     - 0.00 / 0.00 mV
   * - sf_hot
     - 0.00 / 0.06 mV
     - 0.00 / 0.00 mV
   * - fs_cold
     - 0.00 / 0.00 mV
     - 0.00 / 0.00 mV

Start-up figures
----------------

Both figures at each corner's own temperature and both supply ends, nominal devices (``make
startup-study``). 300 us means the core had not started at the end of the window.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - vbc, fast / slow
     - tail, fast / slow
     - none, fast / slow
   * - tt, 3.0 V
     - 300 / 5.1 us
     - 300 / 5.1 us
     - 300 / 5.1 us
   * - tt, 3.6 V
     - 300 / 5.4 us
     - 300 / 5.4 us
     - 300 / 5.4 us
   * - ss_cold, 3.0 V
     - 300 / 5.0 us
     - 300 / 5.0 us
     - 300 / 5.0 us
   * - ss_cold, 3.6 V
     - 300 / 5.2 us
     - 300 / 5.2 us
     - 300 / 5.2 us
   * - ff_hot, 3.0 V
     - 231.8 / 5.6 us
     - 300 / 5.6 us
     - 300 / 5.6 us
   * - ff_hot, 3.6 V
     - 56.9 / 6.1 us
     - 192.3 / 5.8 us
     - 300 / 5.8 us
   * - sf_hot, 3.0 V
     - 300 / 6.7 us
     - 300 / 6.7 us
     - 300 / 6.7 us
   * - sf_hot, 3.6 V
     - 87.2 / 7.1 us
     - 298.4 / 7.0 us
     - 300 / 7.0 us
   * - fs_cold, 3.0 V
     - 300 / 4.1 us
     - 300 / 4.1 us
     - 300 / 4.1 us
   * - fs_cold, 3.6 V
     - 300 / 4.4 us
     - 300 / 4.4 us
     - 300 / 4.4 us

Every connection, and the core with no MSN at all, starts on the 1 ms ramp within 8 us. The start
there comes from CC. While VDD rises, the mirror gates drag VBP up with it, and CC couples that rise
into NO, so MA5 conducts and pulls VBP down while the supply is still low. On the 10 us ramp the
same coupling drives MA5 hard. A one-off probe of this schematic (not kept: the fast ramp at ss_cold
and 3.0 V run for 3 ms with the nodes printed) shows what follows. VBP fell to 0.97 V at 14 us,
VREF overshot to 2.16 V at 17 us and node B to 1.49 V, the amplifier turned MA5 off, MP0 recharged
VBP, and the branch currents fell through the operating point into the dead zone. There VA and VB
differed by less than 1 mV, the first stage carried a few nA into CC, NO stayed below ND, and VREF
was still under 2 mV at 3 ms. MSN was off from 15 us on, because the cascode bias woke during the
overshoot and held VBC between 0.3 and 0.8 V.

Mismatch rows
-------------

50 fixed-seed samples at ss_cold for each connection, from ``signoff sim signoff/bgr500.toml
startup --corner ss_cold --schematic`` with the connection's netlist (``make startup-study``).

.. list-table::
   :header-rows: 1

   * - Connection
     - ``startup_10us_mc``, samples met, worst
     - ``startup_1ms_mc``, samples met, worst
   * - vbc (chosen)
     - 0 of 50, 300 us
     - 50 of 50, 5.21 us
   * - tail
     - 0 of 50, 300 us
     - 50 of 50, 5.20 us
   * - diode
     - 0 of 50, 300 us
     - 0 of 50, 300 us
   * - none
     - 0 of 50, 300 us
     - 50 of 50, 5.21 us

The diode's samples read 300 us because VREF settles near 750 mV, outside 450 to 550 mV.

Choice
------

The 10 us rows are met by no connection of a single device, and the 1 ms rows by every one, so the
mismatch rows give no margin to choose by. The vbc connection is chosen because it is the only one
studied that pulls on VBP while keeping its running current below a quarter of MP0's, because it is
the only one that meets 100 us on the fast ramp anywhere (ff_hot and sf_hot at 3.6 V), and because
its removal moves a 10 us figure across the limit. MSN is four series segments of W/L = 0.42/20 um, the narrowest
and longest that the kit bins, so that its pull at 3.6 V stays well inside MP0's current.

Three recorded attempts
-----------------------

The rows ``startup_10us`` and ``startup_10us_mc`` are not met. These attempts were made to meet them
with one device, and each is recorded with its figures.

1. The tail connection (the previous schematic's MSN). With CC of 2.07 pF it starts the 1 ms ramp at
   every corner and all 50 samples, and the 10 us ramp nowhere but at ff_hot and sf_hot at 3.6 V,
   and there after 192 and 298 us. Its zero-state current (36.9 nA at ss_cold and 3.0 V) flows into
   the tail and not out of VBP, and it turns off once VBP falls to the tail voltage plus a threshold
   (about 2.5 V at ss_cold), while the mirror conducts only below about 1.9 V.
2. The diode connection. Its running current equals MP0's at every corner, so it takes the loop
   over, and VREF sits at 747 to 2446 mV with no start at all in the sense of the rows.
3. The vbc connection (chosen). It runs at most 34.1 nA, and it starts the fast ramp at ff_hot and
   sf_hot at 3.6 V (56.9 and 87.2 us). At ss_cold, fs_cold and tt it starts the core with an
   overshoot after which the loop falls back into the dead zone, as described above.

Other single-device attempts were screened once, nominal devices only, with a one-off probe that
is not kept in the repository, so their figures are not reproduced by this study: the vbc connection
with one segment (153 nA running at ff_hot and 3.6 V, over a quarter of MP0's), with sixteen
segments, and with CC of 1 pF and 4 pF, an NMOS from VDD into the tail with its gate on VDD (343 nA
running at ff_hot and 3.6 V), a PMOS from VBP to VSS with its gate on the tail node, and an
NMOS from VBP into node A with its gate on VBC. A deliberate offset in the first stage (MI2 10% and
20% wider than MI1) moved VREF by 23 and 44 mV. None started the 10 us ramp at ss_cold and 3.0 V,
and a capacitor from VBP to VSS in place of CC let the loop oscillate.

The analysis above and these attempts show that one start-up device cannot meet the 10 us rows in
this core. The loop's recovery from the overshoot, not the pull on VBP, decides the 10 us figure at
the cold corners, so a start-up that keeps a floor of current in the dead zone (a second device, or a
device with a separate bias) or a compensation that does not couple the ramp into NO is needed. The
brief asks for exactly one start-up device, so this stays open for review.

The chosen MSN outside the study
--------------------------------

The study runs each corner at its own temperature only. Two effects of the chosen MSN show up at
other points of the rows, in ``signoff run signoff/bgr500.toml`` of this commit.

- ``startup_10us`` is met at ff_hot and at the fs_cold corner moved to 125 C (56.9 and 71.6 us),
  reads 157.7 us at the tt corner moved to 125 C, and 298.5 or 300 us at the other 12 points.
- The line row at 125 C reads 0.07 to 0.40 mV (worst at the fs_cold corner moved to 125 C and
  3.6 V), where the tail connection gave a few uV. MSN's running current grows with the supply at
  125 C and takes a share of MA5's current. The row allows 3 mV.
- The zero state is still a DC solution at ss_cold, where MSN pulls 4.0 nA with VBC at 1.0 V. The op
  bench voids 28 of the 250 ``vref_sigma`` samples (27 at ss_cold, 1 at tt) that settle there. The
  tail connection voided 77.

The op, tc and line decks set VBC with ``.nodeset`` as well, since the start-up device hangs on it,
and the line deck steps its supply parameter with ``reset`` so that the nodesets follow each supply.
Without these, ngspice overflowed at tt and -40 C and in two fs_cold samples, and settled with VREF
at 4.5 V at ss_cold and 3.6 V.

Start-up charge
---------------

The sizing code prints the charge that moves VBP by one PMOS threshold (1 V): 8.82 pF of mirror gate
and 2.07 pF of CC, 10.88 pC, or 72.6 us at the plan's 150 nA. With MSN's zero-state current at
ss_cold and 3.0 V from the study (4.0 nA), the same charge takes 2.7 ms, which is why MSN alone
cannot meet the 10 us row there. ``tests/test_startup.py`` compares the estimate with a second
simulation: the schematic at ss_cold with MSN removed and VBP pulled by an ideal 150 nA from VDD
falls by 1 V in 52.5 us, 0.72 of the estimate, since the gates of the mirror hold less than their
full oxide capacitance until they reach inversion. The test holds the two within 35%.

Planted fault
-------------

``tests/faults/startup_removed.patch`` removes MSN from the schematic, and two ``[[fault]]`` entries
of ``signoff/bgr500.toml`` plant it against ``spec:startup_1ms`` and ``spec:startup_10us``. Neither
is caught yet. With no MSN, CC starts the core on the 1 ms ramp within 8 us at every corner, so
``startup_1ms`` still passes. ``startup_10us`` fails without the fault already, so the fault has
nothing to show. Both stand in signoff/pending with these reasons.
