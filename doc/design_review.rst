Design review
=============

The plan was read against the specification and worked through with hand
calculation and small ngspice decks (a 16-device four-stage pump with ideal
plate clocks, single driver chains and single devices, on both kits). No
transistor-level simulation of the whole pump was part of it. Every figure
below comes from those review decks or calculations, not from the project's
own runs. Every fix is part of the design, and no requirement or limit was
eased.

The review did not check start-up at transistor level with real drivers, the
clock generator, the bypass switches in simulation, N=2 and N=3, the fuse read
path at the edges of intact and blown resistance, the Hdl21 fallback, or any
figure on extracted netlists.

So far the covering parts that exist are those of the SKY130 doubler stage
cell ``pump_stage`` (its DRC, its LVS with each MIM written as units with
``m``, and its extraction, all in ``signoff run`` in CI), the timing of CI on
two cores, the parts of the sizing tool named in the table, and the whole
SKY130 pump as a schematic with its ``n4``, ``n3``, ``n2``, ``n1``,
``startup``, ``idle``, ``mode``, ``phases`` and ``held`` benches in ``signoff run``. Every other covering part
is marked "not built yet" in the table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A lower count set with the clock low and only ``vout`` discharged
       leaves the taps charged, because a tap falls only through the well
       diode of the stage above. After a 4 to 1 change ``out_1`` stays near
       2.3 V and ``mb_1`` to ``mb_3`` see 2.3, 3.3 and 2.8 V from gate to
       source, and a change of ``n`` with the clock running puts about 4.4 V
       on ``mb_3``.
     - Blocks the overstress check and is a real hazard in silicon.
     - Discharge legs on ``vout`` and on every tap. ``dis`` stops every
       stage clock. ``n`` is latched only while ``dis`` is high, and ``dis``
       stays high until ``vout`` and every tap are within 0.4 V of VDD.
     - Mode-change testbench with the overstress check (4 to 1, 1 to 4,
       4 to 3, and ``n`` changed with ``dis`` low). Built: the ``mode``
       bench runs these at every sign-off corner in ``signoff run``, with
       ``taylift stress`` on every device. On commit 30a0b71 the largest MOS
       voltage was 1.84 V (tt), 1.88 V (``ss_cold``) and 1.75 V (``ff_hot``),
       and no check of the bench failed. It found four faults of the
       schematic on the way (M1 to M4 below).
   * - R2
     - With the clock stopped at ff and 27 C, SKY130 ``pfet_01v8`` at
       L 0.15 um leaks 0.73 nA/um, and eight plate drivers (4/12 um) draw
       28.4 nA. SG13G2 drivers draw 23.6 nA at minimum length and 125 nA at
       L 0.5 um, because the LV NMOS off current rises with length and gate
       tunnelling adds 1.75 nA/um2. At ff and 125 C the SKY130 chains draw
       about 1.8 uA, which costs about six points of efficiency.
     - Blocks leakage_n4 and leakage_n1 on both kits and lowers
       efficiency_n4 at ``ff_hot``.
     - An idle budget of 5 nA per pump at ff and 27 C. Every SKY130 driver
       and logic PMOS at L 0.25 um or more. On SG13G2, NMOS at minimum
       length, the idle plate level chosen so that the widest NMOS are off,
       longer PMOS and stacked off devices. Corner leakage is part of the
       model's supply power. Closed together with R5.
     - ``idle`` bench at every sign-off corner, and the model's leakage term
       compared once with a single-device run. Started: the model's idle and
       corner leakage terms are built from single-device runs at each
       sign-off corner (``taylift characterise``) and tested at one point
       against a hand calculation, and the search holds 5 nA per pump. The
       ``idle`` bench of the whole pump schematic runs in ``signoff run`` at
       every corner at 27 C; its largest figure is 0.054 nA at ``ff_hot``
       (N=4), against the model's 0.028 nA.
   * - R3
     - A precharged bench that voids a run on drift never measures a planted
       open in stage 2, because ``vout`` then falls by up to 10 mV per cycle
       from 5.45 V. With only ``vout`` precharged, stage 4 sees 5.5 V at the
       start, and an allowed drift of 1 mV per cycle lets a true 36.4 %
       efficiency print as 40.0 %.
     - Blocks fault catches, lets efficiency pass falsely and trips the
       overstress check.
     - Every internal node is precharged. The bench runs until the drift is
       0.1 mV per cycle or 300 cycles have passed, and prints its figures and
       the drift in both cases. Efficiency is taken over whole periods and
       counts the change of energy stored in the load capacitor.
     - ``n4`` and ``n1`` benches, fault entries, and a test of the
       efficiency measure against a hand calculation with a known drift.
       Started: the efficiency measure of the comparison benches is tested
       against a made-up waveform with a known drift, and those benches
       precharge every node and follow the settling rule. The pump's ``n4``,
       ``n3``, ``n2`` and ``n1`` benches follow the same rule on the whole
       pump schematic in ``signoff run``. The fault entries are not built
       yet.
   * - R4
     - An idle bench started from power-up measures the taps still charging
       through the well diodes (10.6 nA at 100 us, 3.4 nA at 300 us and
       1.0 nA at 1 ms in a review deck).
     - Fails the leakage rows even at tt.
     - Idle current is taken from a DC operating point with ``clk`` low.
     - ``idle`` bench, a DC operating point of the whole pump schematic with
       ``clk`` low, in ``signoff run`` at every corner.
   * - R5
     - While both plates are low, both PMOS of every stage conduct from
       ``out_k`` back into ``a_k`` and ``b_k``. With ideal drivers the SKY130
       tt efficiency fell from 63.4 % with complementary plates to 39.3 %
       with a 15 ns gap, and SG13G2 fell to 34.9 % with a 10 ns gap and
       51.4 mV of ripple. A 10 ns logic gap left only 0.34 ns at the plates
       with 10 to 15 ns edges, and the model's shoot-through term had the
       wrong sense.
     - Blocks efficiency_n4, ripple_n4 and nonoverlap_mc.
     - The gap is specified at the plates as the smallest that keeps 1 ns
       in every mismatch sample (about 1 to 3 ns at tt). Plate edges are
       5 ns or less. The model's reverse charge grows with gap, edge time
       and switch width.
     - ``n4`` and ``phases`` benches, and the model's efficiency term
       compared with ngspice at one gap and edge time. Started: the model's
       reverse charge grows with gap, edge time and switch strength, and its
       core efficiency is compared with ngspice on chains of 1 to 4 stages at
       the searched gap of 1.5 ns and edges of 0.16 ns (largest miss 1.4 % on
       SKY130 and 6.4 % on SG13G2). The ``n4`` bench of the whole pump
       schematic gives 80.0 to 82.4 % over the three corners with a gap of
       1.4 to 1.9 ns at the plates at tt. The ``phases`` bench runs in
       ``signoff run`` with 40 mismatch samples at tt: least gap 1.111 ns on
       commit 30a0b71. Nominal at ``ff_hot`` the gap is 0.851 ns, under 1 ns,
       which the row (tt only) does not judge; it is a listed miss.
   * - R6
     - A fault aimed at a row re-runs that row at every sign-off corner.
       With five corners and the first run times, one kit with its faults
       needed 121.7 CPU-min (60.8 min on two cores) before idle, fuse, DRC,
       LVS and extraction, and SG13G2 runs take about 2.2 times as long.
     - Blocks sign-off through a CI time-out.
     - Three sign-off corners (tt, ``ss_cold``, ``ff_hot``), with the other
       two in characterisation. Separate ``n4`` and ``n1`` benches. The
       mismatch row on a short ``phases`` bench, with output and efficiency
       under mismatch in characterisation. Layout faults with rows on SKY130
       only. ``startup`` stops at the 90 % crossing. CI is counted in runs
       per configuration and timed on two cores.
     - CI log with its time on two cores. Started: the CI run of the stage
       release took 1 min 43 s on a clean clone with an empty HOME under
       ``taskset -c 0,1``, of which ``signoff run`` on ``pump_sky130`` took
       39 s. With the sizing core (its tests, the 30 runs of the model
       comparison and the ``model_vout`` rows) the same run took 5 min 1 s,
       of which ``signoff run`` on ``pump_sky130`` took 32 s. With the whole
       SKY130 pump schematic and its 21 runs per configuration (``n4``,
       ``n3``, ``n2``, ``n1``, ``startup``, ``idle`` and ``model`` at three
       corners) the run of commit bb1b399 took 35 min 13 s, of which
       ``signoff run`` on ``pump_sky130`` took 30 min 43 s. A ``phases``
       sample takes 12 to 17 s of one core, not the 5 s budgeted, because
       the model load and netlist expansion alone take about 7 s. With the
       ``mode`` and ``phases`` benches added, the CI run of commit 30a0b71
       took 55 min 14 s (``signoff run`` on ``pump_sky130`` 49 min 1 s), too
       close to 60 minutes, so the ``n3`` and ``n2`` benches, which no row
       names, moved to characterisation. With the stored settled states, the
       100 ns time step and the ``mode`` bench at reltol 1e-4 (page
       Sign-off), the CI run of commit b67aa5c took 19 min 22 s on two cores
       on a machine 1.8 to 2.4 times faster than CI run 13's, and that of
       commit ece353e 22 min 49 s, as the machine's speed drifted, and that
       of commit 11a3137 19 min 54 s. Run at
       the same time on separate cores, ``signoff run`` on ``pump_sky130``
       cost 32.4 CPU-minutes of benches for commit ece353e against 40.9 for
       commit 2bab400, a cut of 21 %.
   * - R7
     - Capacitors sized at tt miss rise_time at ``ss_cold``. With 12 pF per
       stage, t90 rose from 108 us at tt to 141.5 us at ss and -40 C in one
       review deck, and from 109 us to 157 us with low capacitance in
       another. A rise correction fitted at tt would leave the search's
       choice at about 257 us at ``ss_cold``.
     - Blocks rise_time.
     - A first cut of 14 pF per stage, the rise correction fitted per
       corner, and every row held at the worst corner with a margin at least
       as large as the model's measured miss. SG13G2 then needs about
       37300 um2 of MIM, so its area row may stay unmet.
     - ``startup`` bench at ``ss_cold``, and the model's rise time compared
       with ngspice at each corner. Started: the start-up term is fitted per
       corner over four switch sizes, the comparison runs a start-up from
       0 V at each corner, and the search runs one at ``ss_cold`` on its
       result (SKY130 196.1 us against 184.7 us predicted, SG13G2 183.0 us
       against 185.8 us). The whole pump schematic's ``startup`` bench runs
       in ``signoff run`` and gives 199.5 us at ``ss_cold`` against the
       model's 184.7 us, a miss of 8.0 % that is larger than the search's
       rise margin of 7.5 %; the row is met by 0.5 us.
   * - R8
     - Magic's ``cap_mim_m3_1`` generator stops at 30 um a side, and a 6 pF
       plate is therefore drawn as four units. Against a single 54.7 um device netgen
       reports property errors (M 4 against 1, W and L off by 66.7 %),
       while the same unit written with m=4 matches.
     - Blocks LVS.
     - A MIM is stored as a unit of at most 30 um a side and a count,
       written as ``m`` and drawn as that many units.
     - LVS of the stage cell and of the pump. For ``pump_stage`` on SKY130,
       LVS with the MIM units written as ``m`` runs in ``signoff run`` in
       CI. The pump's own LVS is not built yet.
   * - R9
     - A stage 3 capacitor at a quarter of its size lowers vout_n4 by only
       about 0.34 V against 1.6 V of margin. The planned catch on the N=4
       output row is therefore expected to miss.
     - A specified fault catch is expected to miss.
     - No change to the design. The entry stays, and its miss is listed with
       this reasoning. The same fault is also entered against ``lvs``, which
       is expected to catch it. Its ``rise_time`` entry was dropped (U2).
     - Fault entries. Not built yet.

Second review
-------------

A second review of the plan found the two cases below by reading the plan and
the specification. Neither case has been simulated yet. The rule that the
design keeps is part of each block's description, and each case is listed as
open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 33 22

   * - id
     - case
     - rule kept
     - status
   * - S1
     - Start at N=4 and set ``n`` to 00 while ``dis`` is low. The rising
       edge of ``dis`` opens the count latch and sets ``byp[3:1]`` long
       before the legs have discharged the taps. ``mb_3`` then sees more than
       4 V from gate to source, and a 4 to 3 change puts about 2.4 V on
       ``mb_1``. Holding ``dis`` high for longer does not help, and a bench
       that changes ``n`` late in the ``dis`` pulse passes.
     - ``byp[3:1]`` is held low while ``dis`` is high, so a new count acts
       only after ``dis`` falls. The mode-change testbench changes ``n``
       before it raises ``dis``.
     - Built into the SKY130 schematic: a hold latch keeps ``byp[3:1]`` low
       from the rising edge of ``dis`` until the detector reports the pump
       discharged, and the count latch opens only after the hold has stopped
       the pump (M1 below, which the first ``mode`` run found). The ``mode``
       bench sets ``n`` before ``dis`` rises and late in the pulse, at every
       corner, and holds the row ``mode_overstress`` (at most 1.95 V on
       SKY130 and 1.65 V on SG13G2 between any two terminals of a MOS): met
       on the SKY130 schematic, and open in the pending list until the
       layout exists. SG13G2 is not built.
   * - S2
     - Nothing defines which signal closes the output latch of the fuse read
       path. If ``rd`` falls with or before ``strobe``, the header cuts the
       sense stage's supply while the output latch still follows it, and
       ``q`` can lose the word that was read. A bench that drops ``strobe``
       first, or counts misreads before ``rd`` falls, still reports no
       misreads.
     - The output latch closes on an internal capture signal, and the header
       stays on until that latch has closed, whichever of ``rd`` and
       ``strobe`` falls first. Misreads are counted after the header is off,
       for both orders.
     - Not built yet. Kept as the row ``read_order`` of both fuse
       configurations (no bit of ``q`` wrong after the header is off, for
       both orders), which is open in the pending list.

Third review
------------

A third reader went through the parts of the plan that changed after the second
review (mode changes after S1, and the switch and driver guidance) with small
ngspice decks of a four-stage SKY130 chain with ideal capacitors, discharge
legs, a stack and a latch. Each case below names the part of the project that
covers it and what that part has shown so far.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - fix in the design
     - status
   * - T1
     - Discharge legs biased from the taps overstress their own top device
       once the clocks stop. Stopping both plates low drops ``out_3`` to about
       one PMOS threshold above ``in_3`` while ``vout`` holds on 100 pF, and
       the top device of the ``vout`` leg then sees 2.7 to 3.0 V from drain
       to source when ``dis`` rises.
     - The pump discharges through a ladder of PMOS switches, one across each
       stage, each returning its tap's charge to the tap below and finally to
       ``vdd``. Each switch's gate is held about two NMOS thresholds below its
       own tap by a diode pair and pulled down by a current-limited stack, so
       no bias comes from another tap. The clocks stop in the clock-low phase
       (plate a low, plate b high), so the plates of each stage stay
       complementary.
     - Fixed in the schematic. The ``mode`` bench covers it at every
       corner from the rising edge of ``dis``: its first runs found the
       plate node ``b`` floating over the tap during the discharge (M2
       below), and on commit 30a0b71 the largest MOS voltage over the whole
       bench was 1.84 V (tt), 1.88 V (``ss_cold``) and 1.75 V (``ff_hot``).
   * - T2
     - A ``dis`` pulse of 1 us applies a lower count on a charged pump and
       puts 3.48 V on ``mb_3``.
     - A hold latch, set by ``dis``, keeps ``byp[3:1]`` low and the clocks
       stopped until a detector reports ``vout`` and every tap discharged.
       The detector compares each tap's sensing PMOS with a replica at
       ``vdd``.
     - Fixed for pulses that outlast the discharge, the only ones the hold
       protects: a pulse that ends before the detector is enabled clears
       the hold at once. The ``mode`` bench's 1 us and 200 pF runs check
       that vout and every tap are within 0.4 V of VDD when the hold
       releases; on commit f82f7bc the releases were 0.13 to 0.19 V over
       VDD at the three sign-off corners.
   * - T3
     - A rise-time term that cannot see switch size lets the search choose
       weak switches that miss ``rise_time`` at ``ss_cold``.
     - The start-up term depends on the switches' conductance and is fitted
       over several sizes, and the search runs the start-up bench at
       ``ss_cold`` on its final candidate.
     - Already handled by the sizing core. The whole pump's ``startup``
       bench now runs in ``signoff run`` at every corner on the schematic.
   * - T4
     - The count latch has no DC state with its enable low, so an operating
       point can leave it at mid-supply or at the wrong count.
     - The ``idle`` bench sets the count with ``.nodeset`` on the latch and
       hold nodes and uses source stepping alone, and every pump bench checks
       the latch outputs and ``byp[3:1]`` against the count before it prints
       a figure. The ``idle`` bench also refuses an operating point whose
       supply currents do not balance.
     - Fixed. Without source stepping the N=1 operating point left the latch
       at 0.55 V and the check caught it. At ``ss_cold`` with gmin at 1e-15 S
       the operating point was false (5.8 uA into the supply); gmin is now
       1e-14 S and the balance check refuses such a point.

Fourth review
-------------

A fourth reader checked the plan's budgets, fault entries, stored states and
release margins against the specification by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - fix in the design
     - status
   * - U1
     - With a lower cycle bound, the ``stage2_open`` fault's output falls
       only by the load (7.8 mV a cycle into 128 pF) and stays above 3.8 V,
       so the fault is not caught.
     - Faulted runs keep the settling rule's limit of 300 cycles, and no
       lower count decides a row.
     - The limit is 300 cycles in every settled pump deck. The fault entries
       wait for the pump layout; the projection on the page Sign-off counts
       each faulted run at 300 cycles.
   * - U2
     - The planned cuts leave CI near 180 CPU-minutes with every block
       present, and the ``rise_time`` entry of the quarter-size capacitor
       adds three start-ups for a fault that LVS catches.
     - The entry is dropped, every bench gets a measured budget, and the
       excess is written down with the next cut.
     - The entry is gone from the configuration and the pending list. The
       page Sign-off holds the cost table, the budget of each bench, the
       tolerance study and the projection, which is 192 CPU-minutes (about
       150 on the machine's faster hours), 92 over the plan's 100, with the
       next cuts named. The cuts in view do not close it.
   * - U3
     - A precharge without the count latch and the hold flag can leave the
       clocks stopped, or a ``dis`` pulse discharges the pump and every
       settled run goes to 300 cycles.
     - The stored state holds the latch, the hold flag and ``byp[3:1]``,
       set with ``.ic``.
     - Fixed. The states of the three sign-off corners hold ``lat_1``,
       ``lat_0``, ``hold``, ``hold_b`` and ``byp[3:1]`` with the pump nodes,
       and ``n4`` and ``n1`` settle from them in 11 or 12 cycles. The count
       check of every deck still runs. The nets are not labelled in a top
       cell yet, because the pump is not laid out.
   * - U4
     - A release at VDD + 0.4 V puts 1.72 V on ``mb_k`` at 1.32 V on SG13G2,
       and the SKY130 mode bench scales to about 1.99 V at 1.25 V.
     - The SG13G2 detector releases at 0.3 V over VDD or less, and the
       datasheet's supply range is where characterisation finds every device
       within its rating.
     - Open: the SG13G2 pump is not built, and the mode bench has not run at
       the top of a supply range.
   * - U5
     - A load limit from the stage gain against the PMOS threshold calls the
       pump overloaded at ``ss_cold`` below its specified load.
     - The maximum load comes from a criterion fitted to measured sweeps at
       every corner, and the recovery runs for about 1000 cycles.
     - Open: the load sweep runs at tt only, and no criterion or recovery
       run exists yet.

Findings of the mode bench
--------------------------

The ``mode`` bench (issue 8) ran the count changes of R1, S1, T1 and T2 on the
whole SKY130 schematic and found four faults in it, each shown by the
overstress check (``taylift stress``) or by the bench's own checks at tt
before the fix. Each was fixed in the circuit at its cause; no limit or
check was eased. The runs named below are ``signoff sim`` runs of the bench,
or of its first and fifth runs alone, on the netlist of the time.

.. list-table::
   :header-rows: 1
   :widths: 5 40 33 22

   * - id
     - case
     - fix in the design
     - status
   * - M1
     - The count latch opened on ``dis`` itself. With ``n`` set to 00 before
       ``dis`` rose, the new count raced the hold latch: ``byp_3`` rose to
       0.63 V for about 1 ns, ``g_3`` fell from 4.5 V to 1.0 V, and ``mb_3``
       saw 2.89 V from gate to source. This is S1 in a shorter form, which a
       bench with ``n`` set late in the pulse does not show.
     - The latch opens only once ``run`` has fallen (a NOR of ``dis_b`` and
       ``run``), so the bypass enables are already masked when it opens.
     - Fixed. The bench checks that ``byp[3:1]`` stays low from 20 ns after
       ``dis`` rises until the hold releases, in every run.
   * - M2
     - With the clocks stopped, plate node ``b`` of each stage floated about
       a PMOS threshold over the stage output while the ladder pulled the
       ladder gate ``h`` about 1.7 V under it. The lift PMOS (gate ``b``,
       drain ``h``) saw 2.19 V at tt, from 6 us into the discharge.
     - Two long PMOS per stage, their gates at ``h``, hold ``b`` at the
       stage output and ``a`` at its input while the ladder runs. Moving
       the lift's gate to the stage input instead removed this case but let
       ``a`` float 0.7 V over the input (2.13 V on the lift), and with that
       gate and both holders at the lift's 0.42/0.25 um the N=4 efficiency
       at ``ff_hot`` was 74.47 % against 79.96 % as built (which change cost
       it was not run apart), so it was not kept.
     - Fixed.
   * - M3
     - At the end of a discharge the ladder gates sat near 0 V, so every
       ladder PMOS was on when the clocks restarted. The taps fell below
       VDD (``out_2`` to 0.28 V), and the lift PMOS of stage 1 saw 2.08 V as
       its plate node rose in the first cycle after a 1 to 4 change.
     - When the hold clears, a PMOS lifts the lowest inner node of each
       ladder stack to VDD, and the stack lifts the ladder gate to about a
       threshold under VDD; ``run`` rises only after a second slow buffer.
       Lifting the gates as soon as the detector reported the pump
       discharged, before ``dis`` fell, stalled the discharge at
       ``ss_cold`` and was not kept.
     - Fixed.
   * - M4
     - The detector released the hold with ``vout`` 0.42 V over VDD at
       ``ss_cold`` in the 200 pF run (0.35 V at tt and 0.25 V at ``ff_hot``),
       past the 0.4 V that the hold must keep (T2). The pump then restarted
       at N=1 before ``vout`` was within 0.4 V of VDD.
     - The detector's load ratio (its reference current's multiple) went
       from 2.5 to 2.0, which lowers the release point by about 30 % at
       every corner.
     - Fixed, with a thin margin: 0.37 V over VDD at ``ss_cold`` on commit
       30a0b71 (0.33 V at tt, 0.22 V at ``ff_hot``). M5 set the release
       point again.
   * - M5
     - At ff and -40 C, 11 of 40 mismatch samples left ``done`` low with every
       tap at VDD, so the hold never cleared.
     - Sensing, replica and reference PMOS at 2.52/0.5 um, load ratio 3.
     - Fixed; row ``detector_mc``.
