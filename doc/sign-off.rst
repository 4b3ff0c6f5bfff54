Sign-off
========

Every block is judged by ``signoff run`` on its configuration under
``signoff/``, and only a last line of ``SIGNOFF PASS`` signs a block off. CI
runs the four configurations whole on two cores and must end within 60
minutes, which is 120 CPU-minutes. The project holds itself to 100
CPU-minutes with every block drawn and every fault built, so the pump benches
are written to be cheap without dropping a row, a corner, a mismatch sample or
a case of the ``mode`` bench. This page gives what the benches cost, how they
are kept cheap, what each cut moves, and the projection for the whole of CI.

Stored settled states
---------------------

Every deck of the SKY130 pump except ``idle`` and ``held`` starts from the
settled state of its own corner. A state file ``design/sky130/states/CORNER.json`` holds, per
stage count, the settled voltage of every node that a deck sets with ``.ic``:
the count latch (``lat_1``, ``lat_0``), the hold latch (``hold``,
``hold_b``), ``byp[3:1]`` and every node of the active stages (``out_k``,
``a``, ``b``, ``g_k``, ``h_k``, ``c_k`` and ``vout``). The file is generated,
and it names the runs it came from.

A plain deck is not told its corner, since signoff writes only the models,
``.temp``, the seed and ``vdd`` into it. Each deck therefore sets every
``.ic`` through a parameter whose default is the model's settled value at tt
(or the count's rail), and its control section compares ``$temp`` and the
supply (``@vvdd[dc]``) with each stored state. Where one matches, the deck
sets the parameters to that state with ``alterparam`` and resets before the
first analysis, which costs one more expansion of the netlist. The three sign-off corners
differ in temperature, so each finds its own state. ``taylift benches``
refuses two states with the same temperature and supply, and a corner
without a state runs from the model's values. The settling rule stays in
every deck, so a stale state costs cycles and not accuracy.

You refresh the states with ``make states``. It runs ``n4`` and ``n1`` at the
three sign-off corners with ``signoff sim``, stores the node voltages that
each run prints at its last time point (``taylift states``), and rewrites
the decks. A settled deck stops a whole number of periods and 25 ns after a
clock fall, so its last point is in the same clock phase as the start of a
deck. ``taylift states`` refuses a run that stopped at its cycle limit
unsettled, a run with an ngspice error and a state line it cannot read, and
writes no file until it has read every corner.

The states in the repository come from two passes of ``make states``. The
first pass, from the model's values, took 15, 103 and 92 cycles for ``n4`` at
tt, ``ss_cold`` and ``ff_hot``. The second, from the first pass's states,
took 11, 12 and 11 cycles, and moved no node by more than 2.8 mV.

The check of a stale state runs ``n4`` at ``ss_cold`` from the state stored
for tt (``taylift benches --stale tt:ss_cold``, run ``n4_stale/ss_cold`` of
the characterisation, commit b67aa5c) beside the sign-off deck from its own
state (run ``n4/ss_cold``):

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - from tt's state
     - from its own state
     - difference
   * - cycles
     - 103
     - 12
     - 91 more
   * - ``vout`` (V)
     - 5.59322
     - 5.58846
     - +4.8 mV
   * - ``ripple_mv``
     - 3.814
     - 3.806
     - +0.2 %
   * - ``efficiency`` (%)
     - 82.07
     - 81.99
     - +0.07 point
   * - ``drift_uv`` (per cycle)
     - -98.1
     - -23.7
     -

Ripple and efficiency agree, and the stale run costs seven times the time.
The output is 4.8 mV higher, because the stale run approaches the settled
value from above and the rule stops it as soon as the drift falls to 0.1 mV
per cycle. With an output time constant of about 35 to 50 cycles, that rule
leaves up to about 5 mV. The run from its own state starts within a few
millivolts of the settled value and ends closer to it. The same effect put
``vout_n4`` at ``ss_cold`` 4.7 mV higher in the runs before the states.

Time step and tolerance
-----------------------

ngspice caps its time step at the print step unless it is told otherwise, so
the decks' print step of 10 ns forced at least 100 time points into every
1 us cycle, where the pump is quiet for most of the cycle. Every pump
transient now runs with a largest step of 100 ns.

The tolerance study runs every pump bench at reltol 1e-3 and at 1e-4 side by
side at the three sign-off corners, from the stored states, with the 100 ns
step. A bench may run at 1e-3 only where every figure moves less than 1 mV on
the outputs, 2 % on ripple, rise time and discharge time, 0.5 point on
efficiency, 10 mV on ``vmax_v`` and 20 ps on the gaps, and where the mode
bench's ``errors`` do not move at all. The whole table is in the user guide,
page Charge pump characterisation, section Tolerance study, from the runs of
``make characterise-pump`` on commits cf98446 and b67aa5c. No bench passes:

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - bench
     - first figure past its limit at 1e-3
     - figures past
     - runs at
   * - ``startup``
     - ``rise_us`` at tt: the start-up from 0 V stalled at 2.30 V for 300
       cycles; 233.2 against 198.5 us at ``ss_cold``
     - 6
     - 1e-4
   * - ``mode``
     - ``down1_early_c2_vout`` at tt, +28.9 mV; ``vmax_v`` 3.36 against
       1.84 V at tt
     - 20
     - 1e-4
   * - ``n4``
     - ``vmax_v`` at tt, +43 mV
     - 3
     - 1e-4
   * - ``n1``
     - ``ripple_mv`` at tt, +2.2 %
     - 4
     - 1e-4
   * - ``phases``
     - ``gap_ns`` at tt, -190 ps
     - 12
     - 5e-5
   * - ``idle``
     - no figure has a limit; at 1e-4 the operating point failed at tt and
       ``ss_cold``, and at ``ff_hot`` it matched 1e-3 within 1 fA
     - none judged
     - 1e-3

The ``mode`` bench therefore moves from 1e-3 to 1e-4. The ``phases`` bench
keeps its 5e-5, at which its gap at tt stayed within 4 ps of 1e-5, and
``idle`` keeps ngspice's default of 1e-3, now written into the deck. The
``held`` bench, three operating points like ``idle``, also runs at 1e-3 and is
not part of the study. Note
that the 1e-3 runs with the 100 ns step put up to 3.6 V on a MOS that never
sees more than 1.9 V at 1e-4, so a loose tolerance there is no saving but a
false overstress.

The 100 ns step was checked on the ``mode`` bench at 1e-4 against a 10 ns
step (the ``mode`` deck of commit 7546aee with its largest step set to 10 ns,
``signoff sim`` at tt and ``ff_hot``). ``errors`` stayed
0, ``vmax_v`` moved by 0.0 mV at tt and 1.6 mV at ``ff_hot``, and the outputs
at the end of each change's 10 us window moved by up to 7.6 mV (the 1 us
pulse at tt). Those outputs are taken while the pump is still rising, no row
judges them, and the 100 ns step runs in 35 to 45 % less time.

Efficiency reading
------------------

The efficiency of ``n4`` is now taken from the supply charge counted by a
copy of the ``vvdd`` current into an ideal 1 nF capacitor in the testbench.
The simulator integrates that capacitor with the circuit's own method, so the
count follows the charge that the circuit draws at every accepted step. The
former reading integrated the saved supply power with a trapezoid after the
run, and that trapezoid does not follow the steps that ngspice takes after
each clock edge. Both readings are printed (``efficiency`` and
``efficiency_integral``), and the characterisation compares them at tt with a
run at reltol 1e-6:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - reltol
     - counted (%)
     - miss (points)
     - trapezoid (%)
     - miss (points)
   * - 1e-3
     - 80.564
     - -0.424
     - 80.688
     - -0.301
   * - 1e-4
     - 80.964
     - -0.025
     - 90.231
     - +9.242
   * - 1e-6 (reference)
     - 80.989
     -
     - 80.989
     -

At the tolerances that the benches use the counted reading is the closer, by
0.025 point at 1e-4 against 9.2 points for the trapezoid, whose error
depends on where the steps fall. The two readings agree at 1e-6, which is
about four times slower. The counted reading is the figure of the row
``efficiency_n4``.

Run cost
--------

``taylift costs FOLDER`` reads a ``signoff run`` folder and prints, per bench
and corner, the wall time of each run (from its start to the end of its
overstress check), the clock cycles it simulated (from its raw files) and
ngspice's time points (the ``rusage`` lines of its log). The speed of this
machine drifted by up to a third within an hour, so the comparison below comes
from two runs of ``signoff run signoff/pump_sky130.toml`` made at the same
time on separate cores: commit 2bab400, the tree of CI run 13, under
``taskset -c 0,1`` in a clone of that commit, and commit ece353e under
``taskset -c 2,3`` in a clean clone. Nothing else ran on the machine. The
cycles and time points do not depend on the machine.

.. list-table::
   :header-rows: 1
   :widths: 14 8 13 13 13 13 13 13

   * - bench
     - runs
     - cycles before
     - after
     - time points before
     - after
     - CPU-minutes before
     - after
   * - ``startup``
     - 3
     - 638
     - 460
     - 203471
     - 113198
     - 18.52
     - 11.67
   * - ``mode``
     - 3
     - 711
     - 711
     - 104492
     - 108952
     - 8.30
     - 10.98
   * - ``phases``
     - 40
     - 60
     - 44
     - 19631
     - 19669
     - 4.71
     - 6.72
   * - ``n4``
     - 3
     - 210
     - 34
     - 66579
     - 8185
     - 6.22
     - 1.44
   * - ``n1``
     - 3
     - 75
     - 33
     - 23376
     - 7794
     - 2.57
     - 1.04
   * - ``idle``
     - 3
     - 0
     - 0
     - 0
     - 0
     - 0.36
     - 0.38
   * - ``model``
     - 3
     - not read
     - not read
     - not read
     - not read
     - 0.16
     - 0.15
   * - all benches
     - 58
     - 1694
     - 1282
     - 417549
     - 257798
     - 40.86
     - 32.37

The whole ``signoff run`` took 22 min 5 s on two cores before (41.0
CPU-minutes of user and system time) and 18 min 4 s after (32.6 CPU-minutes),
a cut of 21 %. ``n4``, ``n1`` and the settling part of ``startup`` now settle
in 11 or 12 cycles at every corner, against 15 to 103 before, and a ``phases``
sample simulates 1.1 us instead of 1.5 us. The ``mode`` bench costs more,
because it now runs at reltol 1e-4 where it ran at 1e-3. The start-up from
0 V keeps its 100 to 210 cycles at 1e-4, and it and ``mode`` are now two
thirds of the cost. A ``phases`` sample is still mostly model loading (about
5 s a run on SKY130), so the phases bench's time hardly moves although its
cycles fell by a quarter; the sample's reset onto the stored state costs one
more netlist expansion.

Runs made alone at other times of the day gave 30.52 CPU-minutes for commit
2bab400 (16 min 28 s on two cores), 25.48 for commit b67aa5c and 30.97 for
commit ece353e, whose benches are the same as b67aa5c's. The CI run of commit
b67aa5c on a clean clone with an empty HOME took 19 min 22 s on two cores:
2 min 33 s for ``make test`` (758 tests), 2 min 15 s for ``make``, 14 min
21 s for ``signoff run`` on ``pump_sky130`` and 11 s for the other three
configurations and the model comparison. The CI run of commit ece353e took
22 min 49 s, of which ``signoff run`` on ``pump_sky130`` took 17 min 16 s. In
both runs ``make`` ran the sizing search of both kits again, because the
model's source had changed, and found the same sizes; commit 11a3137 records
the new inputs in the sizes files. Its CI run took 19 min 54 s: 2 min 21 s for
``make test``, 1 min 35 s for ``make``, 15 min 45 s for ``signoff run`` on
``pump_sky130`` (28.9 CPU-minutes of benches) and 11 s for the rest. CI
run 13 took 45 min 9 s on the CI machine, with 39 min 11 s of ``signoff
run`` on ``pump_sky130``, so that machine ran the same benches 1.8 to 2.4
times slower than this one.

The start-up run alone at reltol 1e-3 with a 10 ns step (the ``startup`` deck
of commit ece353e with those two values changed, ``signoff sim`` at the three
corners) took about 30 % less time and kept the rise times within 0.5 %, but
put 1.582 V on a driver PMOS at ``ss_cold`` against 1.568 V at 1e-4, past the
10 mV limit, so it is not used.

Each bench has the budget below, in CPU-minutes on this machine: its cost in
the concurrent run above, about 10 % over it. A bench that exceeds its budget
after a change has to say why. Note that on this machine the whole
configuration's 32.4 CPU-minutes in that run miss the 30 CPU-minutes that the
configuration was to reach, while the run of commit b67aa5c alone met them
with 25.5.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - bench
     - measured
     - budget
   * - ``startup``
     - 11.67
     - 12.8
   * - ``mode``
     - 10.98
     - 12.1
   * - ``phases`` (40 samples)
     - 6.72
     - 7.4
   * - ``n4``
     - 1.44
     - 1.6
   * - ``n1``
     - 1.04
     - 1.1
   * - ``idle``
     - 0.38
     - 0.4
   * - ``model``
     - 0.15
     - 0.2
   * - ``held`` (40 samples)
     - 3.95
     - 4.4
   * - ``pump_sky130`` on the schematic
     - 36.32
     - 40.0

The ``held`` bench came after that run. In the CI run of commit 4628e01 on a
clean clone with an empty HOME (14 min 41 s on two cores, 12 min 6 s of it
``signoff run`` on ``pump_sky130``) it took 3.95 of the 23.79 CPU-minutes of
benches, about 5.9 s a sample, most of it loading the models. The machine was
quicker in that run than in the run above (``mode`` 7.38 against 10.98), so
its budget is the 10 % over its own measured cost, and the configuration's
measured cost and budget in the table are the sums of the two runs. Note that the 40.0 CPU-minutes of the schematic alone
already fill the plan's budget for the extracted pump with its faults.

Figures against the runs before
-------------------------------

Every row's figure of the CI runs of commits b67aa5c and ece353e, which gave
the same figures, is within the tolerances of the study (1 mV, 2 %, 0.5 point,
10 mV, 20 ps) of the run of commit 2bab400, whose figures are those of CI run
13, except the four below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 42

   * - row, corner
     - before
     - after
     - difference
     - cause
   * - ``vout_n4``, ``ss_cold`` (V)
     - 5.5932
     - 5.5885
     - -4.7 mV
     - The run before started from the tt values and stopped at 103 cycles,
       approaching from above; see the stale-state check.
   * - ``efficiency_n4``, tt (%)
     - 80.56
     - 80.96
     - +0.40
     - The trapezoid reading is replaced by the counted one, which is within
       0.03 point of the reference at tt.
   * - ``efficiency_n4``, ``ff_hot`` (%)
     - 79.96
     - 79.04
     - -0.92
     - The same change of reading.
   * - ``mode_overstress``, ``ff_hot`` (V)
     - 1.7526
     - 1.7309
     - -21.6 mV
     - The ``mode`` bench runs at reltol 1e-4 in place of 1e-3; at 1e-4 a
       10 ns step gives 1.7325 V.

The other figures moved by at most: ``vout_n1`` 0.8 mV, ``ripple_n1`` 2.0 %
(``ss_cold``, 4.060 to 4.141 mV), ``ripple_n4`` 0.3 %, ``rise_time`` 0.5 %
(``ss_cold``, 199.54 to 198.52 us), ``efficiency_n4`` at ``ss_cold``
0.39 point, ``nonoverlap_mc`` 0.2 ps on the least of the 40 samples (1.1110
to 1.1108 ns), ``mode_overstress`` 0.1 mV at tt and ``ss_cold``. The leakage
rows, ``mode_sequence`` and ``model_vout`` are unchanged. The outputs at the
end of the ``mode`` bench's windows, which no row judges, moved by up to
8.4 mV (the 1 us pulse at tt, 2.0425 to 2.0509 V).

Projection
----------

The projection adds what is not built yet to the cost measured in the
concurrent run above (commit ece353e, 32.4 CPU-minutes of benches). Two ratios
were measured for it with one ngspice thread on one core, on commit 2bab400:
an SG13G2 four-stage chain costs 2.2 to 2.3 times a SKY130 one per cycle at
reltol 1e-3 and 1e-4, with the same time points within 1 %, while SG13G2 loads
its models in 0.1 to 0.3 s against about 5 s for SKY130, and the extracted
SKY130 doubler stage costs 1.15 times its schematic per cycle (capacitance
extraction only). Of the 32.4 CPU-minutes of SKY130 benches about 4.8 are model
loading (58 runs of about 5 s) and 27.6 are simulation. A settled run at 1e-4
costs about 1.5 s a cycle in that run, so 1.7 s extracted. A faulted settled
run is counted at the settling rule's 300 cycles where the fault drains the
output, and at 150 cycles for the quarter-size stage 3 capacitor, whose output
settles about 0.27 V below the stored state.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - part
     - basis
     - CPU-minutes
   * - ``make test`` and ``make``
     - the CI run of commit 11a3137 (2 min 21 s of tests on one core, 1 min
       35 s of ``make`` with the model comparison on two)
     - 5.5
   * - ``pump_sky130``, extracted
     - 4.8 + 27.6 x 1.15, about 1 for the pump's DRC, LVS and extraction, and
       4.0 for the ``held`` bench
     - 41.5
   * - ``pump_sky130`` faults
     - ``stage2_open`` on ``vout_n4`` and ``vout_n1``: 2 x 3 runs of 300
       cycles at 1.7 s a cycle (51.0); ``stage3_cap_quarter`` on ``vout_n4``:
       3 runs of 150 cycles (12.8); the two LVS entries and ``mim_spacing``
       (1.0)
     - 64.8
   * - ``pump_sg13g2``, extracted, with ``mim_spacing``
     - 58 runs at 0.3 s of loading, 27.6 x 2.3 x 1.15 of simulation, about
       3 for KLayout's DRC, LVS, extraction and the fault, and 1.5 for a
       ``held`` bench of 40 operating points at 2.3 times SKY130's 0.9 s
     - 77.8
   * - ``fuse_sky130``, ``fuse_sg13g2``
     - the plan's budget, not measured
     - 8.0
   * - total
     -
     - 197.6

The projection does not close: it is 98 CPU-minutes over the plan's 100 and
78 over the 120 that 60 minutes on two cores allow. From the run of commit
b67aa5c alone, on the machine's faster hours, the same sum comes to about 150.
Its largest parts are the SG13G2 pump (77.8, of which ``startup`` and ``mode``
are about 59) and the two ``stage2_open`` entries (51.0, each faulted run held
to 300 cycles). The next cuts, in order of their saving:

1. The SG13G2 ``startup`` and ``mode`` benches at a tolerance between 1e-4
   and 1e-3, measured against 1e-4 with this page's limits when the SG13G2
   pump is built. At 1e-3 both benches fail those limits on SKY130, so the
   saving is open.
2. The ``stage2_open`` entry on ``vout_n1`` (25.5), whose fault the entries on
   ``vout_n4`` and LVS already catch, in the way the ``rise_time`` entry of
   the quarter-size capacitor was dropped because LVS catches it. This is a
   change of the plan's fault table and is not made here.
3. The SKY130 ``startup`` bench's start-up run, which is most of that bench,
   at a tolerance between 1e-4 and 1e-3 measured the same way; at 1e-3 it
   fails the 10 mV limit on ``vmax_v``.

All three together, with the SG13G2 ``startup`` and ``mode`` at half their
projected cost, would still leave about 140 CPU-minutes, so the plan's budget
does not close with the cuts in view.
