Charge pump
===========

The charge pump is a four-stage cross-coupled (Pelliconi) pump that raises a
1.2 V supply to a higher output for a harvester node. It runs from a 1 MHz
clock and delivers 1 uA into a 100 pF load. You select the number of active
stages N from 1 to 4 with ``n[1:0]``. Bypass switches across stages 1 to 3
short the unused lower stages, which keeps the active stages at the top.

.. note::

   On SKY130 the whole block exists as a schematic, generated from
   ``design/sky130/charge_pump.json``, and its benches, the mode-change and
   clock-phase benches among them, run in ``signoff run`` on that schematic.
   Its layout and the SG13G2 block are not built yet. Of the layout only the
   doubler stage cell ``pump_stage`` is drawn, on SKY130.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - ``vdd``
     - supply
     - 1.2 V
   * - ``vss``
     - supply
     - ground
   * - ``clk``
     - input
     - 1 MHz square wave from 0 V to VDD
   * - ``n[1:0]``
     - input
     - stage count minus one (00 selects N=1, 11 selects N=4), taken only
       while ``dis`` is high
   * - ``dis``
     - input
     - discharge, active high. Each pulse must last at least 10 us with
       100 pF on ``vout``, and ``dis`` is low while the pump is parked
   * - ``vout``
     - output
     - pumped output

Operation
---------

The block contains, all at transistor level:

- a non-overlapping clock generator that makes the phases ``phi1`` and
  ``phi2`` from ``clk``
- a thermometer decoder from the latched count to the bypass enables
  ``byp[3:1]``, and a clock gate for each plate
- a tapered inverter chain for each pumping capacitor plate, which drives the
  plate from 0 V to VDD
- four doubler stages in series from ``vdd`` to ``vout``, with the taps
  ``out_1`` to ``out_3`` between them
- a PMOS bypass switch ``mb_k`` across each of stages 1 to 3
- a discharge ladder, one PMOS switch across each stage, which returns the
  charge of ``vout`` and every tap to ``vdd`` and stops at VDD
- a latch on ``n[1:0]`` that is transparent only while ``dis`` is high
- a hold latch and a detector, which keep the clocks stopped and ``byp[3:1]``
  low from the rising edge of ``dis`` until ``vout`` and every tap are back
  near VDD

With ``dis`` low and the clock running, each active stage adds one VDD step,
less the drop caused by the load and by the parasitic capacitance at its
internal nodes. Each bypassed stage has its clock gated off, and its tap sits
at VDD.

.. list-table::
   :header-rows: 1
   :widths: 10 25 25 20

   * - N
     - active stages
     - bypassed stages
     - ideal ``vout`` (V)
   * - 4
     - 1 to 4
     - none
     - 6.0
   * - 3
     - 2 to 4
     - 1
     - 4.8
   * - 2
     - 3 and 4
     - 1 and 2
     - 3.6
   * - 1
     - 4
     - 1 to 3
     - 2.4

Changing the stage count
------------------------

Every transistor must stay within its rating between any two of its
terminals. The ratings are 1.95 V for ``nfet_01v8`` and ``pfet_01v8`` on
SKY130, 1.65 V for ``sg13_lv_nmos`` and ``sg13_lv_pmos`` on SG13G2, and 5.0 V
and 15 V for the MIM capacitors of the two kits. A bypass switch that turns
on while the taps are still charged above VDD would see the old tap voltage
between gate and source. To avoid this, you must keep the following rules:

- Every change of N goes through ``dis``, whether N is raised or lowered.
  A change of ``n`` while ``dis`` is low has no effect until the next
  ``dis`` pulse.
- While ``dis`` is high, every stage clock is stopped, the discharge legs
  bring ``vout`` and the taps down to VDD level, and the ``n`` latch is open.
- ``byp[3:1]`` is held low while ``dis`` is high. A new count therefore takes
  effect only as ``dis`` falls.
- ``dis`` should stay high until ``vout`` and every tap are within 0.4 V of
  VDD. From a settled N=4 into 100 pF this takes 8.9 us at tt, 9.4 us at
  ``ss_cold`` and 8.3 us at ``ff_hot``, and into 200 pF 16.5, 17.4 and
  15.3 us (``mode`` bench, ``signoff run signoff/pump_sky130.toml`` of
  commit 30a0b71 on the schematic, run folders
  ``build/signoff/pump_sky130/spec/mode/CORNER``). ``dis`` must therefore
  stay high for at least 10 us with 100 pF. A shorter pulse is not
  protected: it can apply the new count with the taps still charged, which
  overstresses the bypass switches and stages.
- ``dis`` must be high at power-up, so that ``n`` is defined.

You change the count in four steps:

#. Set ``n[1:0]`` to the new count. You can do this before or after the next
   step.
#. Assert ``dis``.
#. Wait until ``vout`` and every tap are within 0.4 V of VDD.
#. Deassert ``dis``. The new count takes effect and the stages start pumping.

Before you remove VDD, hold ``dis`` high for the discharge time. If the supply
falls with ``vout`` charged, the stage-4 MIM capacitors see more than their
5.0 V rating until the load drains ``vout``.

Circuit
-------

Every size comes from ``design/sky130/charge_pump.json``. The search chooses
the stage switches, the MIM units and the last driver inverter (``nmos``,
``pmos``, ``mim``, ``driver``); the other groups (``logic``, ``clock_gate``,
``phase_buffer``, ``delay``, ``enable_buffer``, ``bypass``, ``discharge``,
``detector``) are fixed in the file, not chosen by the search, which keeps them
when it writes the file. ``taylift netlist design/sky130/charge_pump.json --write pump`` writes
``design/sky130/charge_pump.spice`` through the Hdl21 generators, or through
the Jinja2 templates when Hdl21 cannot be used.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - description
   * - clock generator
     - Two NAND gates cross-coupled through delay lines of two long-channel
       inverters. The gap between the phases is the delay line's delay. The
       clock is gated at its input by the hold latch, so a held pump rests in
       the clock-low phase with plate a of every stage low and plate b high.
   * - count latch
     - A transmission gate and a clocked feedback inverter per bit,
       transparent while ``dis`` is high and ``run`` is low, so it opens only
       after the hold latch has stopped the pump. Its outputs feed the
       thermometer decoder (``byp_1`` = NAND(n1, n0), ``byp_2`` = NOT n1,
       ``byp_3`` = NOR(n1, n0)), whose outputs are held low while ``run`` is
       low. With the latch opened by ``dis`` alone, a count set before ``dis``
       rose reached ``byp_3`` for about 1 ns at the rising edge of ``dis`` in
       a tt run, which pulled ``g_3`` to 1 V and put 2.89 V between the gate
       and source of ``mb_3``.
   * - clock gates and drivers
     - A NOR gate for plate a and a NAND gate for plate b of each stage, so a
       stopped or bypassed stage rests as the clock-low phase leaves it. Each
       plate has a chain of two inverters tapered by ``driver.taper``.
   * - bypass switch
     - ``mb_k`` from ``out_k`` to ``in_k``, a replica PMOS pair from ``a_k``
       and ``b_k`` that lifts its gate ``g_k`` to ``out_k`` while stage k
       pumps, and a pull-down stack of k+2 NMOS with gates ``out_k`` down to
       ``out_1``, ``vdd`` and ``byp_k``.
   * - discharge ladder
     - A PMOS ``MQk`` across each stage with its gate ``h_k`` two NMOS diodes
       below its own tap, pulled down by a current-limited stack while the
       pump is held. When the hold clears, a PMOS lifts the stack's lowest
       inner node to VDD, and the stack, whose gates are at the discharged
       taps, lifts each ``h_k`` to about a threshold below VDD. ``run``, and
       with it the clocks and the bypass enables, rises only after a second
       slow buffer, so the ladder is off before the stages pump again. While
       a stage pumps, a small PMOS from its plate node ``a``, with its gate at
       the plate node ``b``, lifts ``h_k`` to the tap once a cycle.
   * - plate holders
     - Two long PMOS in each stage, their gates at ``h_k``, hold the plate
       node ``b`` at the stage's output and ``a`` at its input while the
       ladder discharges the stage. Without them ``b`` floated about a PMOS
       threshold above the output, and the lift PMOS saw 2.19 V from ``b`` to
       ``h_k`` in the mode bench at tt.
   * - detector
     - For each tap a sensing PMOS with its gate two diodes below the tap, or
       at a reference once the tap is low, read through a stack of the taps
       below into a current mirror, and compared with a replica PMOS whose
       source is ``vdd``. The hold latch clears once ``dis`` is low and every
       tap's current is below three times the replica's. The sensing and
       replica PMOS are 2.52/0.5 um, so that their threshold mismatch stays
       well inside the margin between a discharged tap and the release point.

Each stack of NMOS between a tap and a low node has its gates at the taps
below it, so that each device spans about one stage step, and every NMOS sits
in its own isolated well tied to its source.

Simulated performance
---------------------

The figures below come from the schematic at the three sign-off corners, from
``signoff run signoff/pump_sky130.toml`` (``make signoff``) of commit f82f7bc
(run folders ``build/signoff/pump_sky130/spec/BENCH/CORNER``), with the
model's prediction from ``taylift compare-pump
design/sky130/charge_pump.json --runs build/signoff/pump_sky130/spec`` on
those runs. The N=3 and N=2 outputs come from the characterisation runs of
commit f82f7bc (``build/characterise/runs/n3`` and ``n2``), because CI leaves
those benches out to end within 60 minutes on two cores. Every settled run
started from the stored settled state of its corner and stopped after 11 or
12 cycles with a drift of 24 to 67 uV per cycle. The efficiency is read from
the counted supply charge (see the page Sign-off). The largest voltage across
a MOS is printed by ``taylift stress`` after each run; in the ``idle`` runs it
is VDD.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure (ngspice / model)
     - tt
     - ``ss_cold``
     - ``ff_hot``
   * - ``vout`` N=4 (V)
     - 5.630 / 5.631
     - 5.588 / 5.590
     - 5.664 / 5.661
   * - ``vout`` N=3 (V)
     - 4.521 / 4.513
     - 4.494 / 4.479
     - 4.546 / 4.535
   * - ``vout`` N=2 (V)
     - 3.412 / 3.396
     - 3.392 / 3.369
     - 3.428 / 3.410
   * - ``vout`` N=1 (V)
     - 2.301 / 2.279
     - 2.287 / 2.258
     - 2.309 / 2.285
   * - efficiency N=4 (%)
     - 80.96 / 77.08
     - 82.00 / 79.49
     - 79.04 / 72.62
   * - ripple N=4 (mV)
     - 4.67 / 4.57
     - 3.80 / 3.49
     - 5.35 / 6.02
   * - ripple N=1 (mV)
     - 4.79 / 4.57
     - 4.12 / 3.49
     - 5.48 / 6.02
   * - rise time (us)
     - 128.6 / 125.9
     - 198.5 / 184.7
     - 98.0 / 97.5
   * - idle N=4, 27 C (nA)
     - 0.0135 / 0.0062
     - 0.0051 / 0.0013
     - 0.0537 / 0.0281
   * - idle N=1, 27 C (nA)
     - 0.0130 / 0.0062
     - 0.0052 / 0.0013
     - 0.0501 / 0.0281
   * - largest voltage across a MOS, settled benches (V)
     - 1.622
     - 1.568
     - 1.697

The rise time at ``ss_cold`` meets its 200 us limit by 1.5 us. The model's
rise time is 7.5 % short of the simulation there, which uses up the 7.5 %
margin that the search held. The idle currents are two to four times the
model's, all below 0.06 nA.

The idle figures are with ``clk`` and ``dis`` low. With ``dis`` high the
discharge ladder and the detector draw bias current far above them (1.8 to
5.3 uA in the ``held`` bench, section Detector under mismatch), so park the
pump with ``dis`` low.

Mode changes
------------

The ``mode`` bench runs the count changes of the section Changing the stage
count on the whole schematic, each from a charged N=4 (every node precharged
at the stored settled state of its corner) into 1 uA. Each run writes its waveforms, and
``taylift stress`` reads them after the deck and prints ``vmax_v``, the
largest voltage between any two terminals (gate, drain, source, body) of any
MOS over every run, which the row ``mode_overstress`` holds to the 1.95 V
rating. The bench itself counts failed checks in ``errors``, which the
project's row ``mode_sequence`` holds at 0:

- with ``n`` set 2.5 us before ``dis`` rises, the latch, the decoder and the
  hold latch keep the old count while ``dis`` is low;
- ``byp[3:1]`` stays low from 20 ns after ``dis`` rises until the hold
  releases;
- vout and every tap are within 0.4 V of VDD when the hold releases;
- the latch, decoder and hold latch are at the new count in the last cycle
  of the change's window.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run (``vmax_v`` over the whole run, V)
     - tt
     - ``ss_cold``
     - ``ff_hot``
   * - 4 to 1, then 1 to 4, ``n`` set before ``dis`` rises
     - 1.839
     - 1.876
     - 1.731
   * - the same, ``n`` set 2 us before ``dis`` falls
     - 1.839
     - 1.876
     - 1.731
   * - 4 to 3, ``n`` set before ``dis`` rises
     - 1.839
     - 1.876
     - 1.731
   * - 4 to 3, ``n`` set late
     - 1.839
     - 1.876
     - 1.731
   * - 4 to 1 with a 1 us ``dis`` pulse
     - 1.839
     - 1.876
     - 1.731
   * - 4 to 1 into 200 pF with the 14 us pulse
     - 1.777
     - 1.819
     - 1.732
   * - failed checks (``errors``)
     - 0
     - 0
     - 0
   * - discharge from N=4 into 100 pF / 200 pF (us)
     - 8.87 / 16.41
     - 9.35 / 17.29
     - 8.33 / 15.39
   * - vout or tap at the release, 1 us pulse / 200 pF (V)
     - 1.348 / 1.347
     - 1.331 / 1.354
     - 1.393 / 1.395

The figures come from ``signoff run signoff/pump_sky130.toml``
(``make signoff``) of commit f82f7bc, run folders
``build/signoff/pump_sky130/spec/mode/CORNER``, at reltol 1e-4. The largest
voltage lies in the discharge, between the ladder gate ``h_4`` and plate node
``b`` of stage 4 (the lift PMOS, drain to gate), where the two diodes of the
ladder gate set it, at tt and ``ss_cold``. At ``ff_hot`` it lies in the 200 pF
run after the restart at N=1, between the plate nodes of stage 4's NMOS
(1.732 V), 1 mV above the discharge's 1.731 V. In the 1 us and 200 pF runs the
detector released the hold 0.13 to 0.19 V above VDD, 0.2 V or more inside the
0.4 V that the hold must keep. At ``ss_cold`` the detector reports the pump
discharged 0.63 us after the 14 us pulse ends, so the hold keeps the clocks
stopped that much longer. The windows after each change are 10 us (20 us where
the detector holds the pump past ``dis``), long enough to show the new count
at work but not a settled output. The same bench with a 300 us window at tt (characterisation, run
folder ``build/characterise/runs/mode_settled/tt``, commit f82f7bc) settles
at 2.301 V after 4 to 1, 5.629 V after 1 to 4 (still 115 uV per cycle from
settled) and 4.523 V after 4 to 3, against 2.301, 5.630 and 4.521 V from the
``n1``, ``n4`` and ``n3`` benches, with no failed check and at most 1.839 V on
any MOS.

Detector under mismatch
-----------------------

The ``held`` bench holds the pump with ``dis`` high and the clock stopped at
N=4 and takes three DC operating points: discharged by its own ladder with no
load and with 1 uA, and with every tap forced to VDD through 1 Ohm. It counts
in ``stuck`` the cases in which ``done`` stays below 90 % of VDD, so that the
hold would never clear after ``dis`` falls, and prints ``stuck`` only when
every operating point converged without the transient fallback, the supply
currents balance, and the hold latch, ``run``, ``byp[3:1]`` and the count
latch sit at their held rails. The row ``detector_mc`` holds ``stuck`` at 0 in
40 fixed-seed mismatch samples at ff and -40 C, where the detector reports a
discharged pump with the least margin over VDD.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - 40 mismatch samples
     - ff, -40 C
     - tt, 27 C
     - ff, 125 C
     - ss, -40 C
     - ss, 125 C
   * - samples with ``stuck`` above 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - highest tap under VDD, no load / 1 uA (mV)
     - 21 / 33
     - 12 / 26
     - 24 / 32
     - 6 / 32
     - 13 / 24
   * - supply current with ``dis`` high, no load (uA)
     - 2.74 to 2.85
     - 2.42 to 2.54
     - 4.98 to 5.28
     - 1.81 to 1.87
     - 3.13 to 3.32

The ff -40 C column comes from ``signoff run signoff/pump_sky130.toml``
(``make signoff``) of commit f82f7bc, the others from ``signoff sim
signoff/pump_sky130.toml held --samples 40`` on the same commit, at the
corners ``tt``, ``ff_hot`` and ``ss_cold`` with ``--at temp=27``,
``--at temp=125``, none and ``--at temp=125``. In one sample at ss and
-40 C the 1 uA operating point settled with every tap about 0.83 V under
VDD, a second DC state of the held pump that the bench does not rule out;
``done`` was high there too.

Clock phases under mismatch
---------------------------

The ``phases`` bench runs the whole pump at N=4 from the stored settled state
of its corner through the clock's first fall and its second rise, and prints
``gap_ns``, the least time over every stage from one plate falling through
10 % of VDD to the other rising through it. The clock first rises 100 ns after
the start, and the run stops 20 ns after the second rise. The row
``nonoverlap_mc`` runs it with 40 fixed-seed mismatch samples at tt
(``MC_MM_SWITCH=1``, seeds 1 to 40).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - run
     - gap at the plates
   * - 40 mismatch samples at tt, ``make signoff`` of commit f82f7bc
     - least 1.111 ns (sample 38), mean 1.440 ns, standard deviation
       0.129 ns; every least gap is plate a falling and b rising, at stage 4
   * - nominal, tt
     - 1.426 ns (a falls, b rises) and 1.852 ns (b falls, a rises), stage 4
   * - nominal, ``ss_cold``
     - 2.928 ns and 3.830 ns
   * - nominal, ``ff_hot``
     - 0.850 ns and 1.137 ns

The nominal runs are ``signoff sim signoff/pump_sky130.toml phases
--samples 0`` on commit b67aa5c. At ``ff_hot`` the gap is under 1 ns even
without mismatch; the specification holds the row at tt only, so sign-off
does not judge it there, and it is listed as a miss. The first rise is not
measured: even from the stored state its b-a gap at stage 4 came out 9 ps
(tt) to 51 ps (``ss_cold``) wider than at the second rise. On an earlier
netlist with the same clock path, the bench's gap at tt agreed with a reading
of the same run's waveforms by the pump study's own gap measurement within
1 ps (1.4270 against 1.4263 ns). A sample takes about 6 s of one core, most of
it loading the models and expanding the netlist.

Characterisation
----------------

``make characterise-pump`` runs the pump's benches outside CI at the two
corners that sign-off leaves out (ss at 125 C and ff at -40 C), the shortest
benches (``n1`` and ``idle``) at the crossings, the mode bench with a 300 us
window at tt for the settled output after each change, and a load sweep of
``n4`` and ``n1`` from 0.1 to 10 uA at tt beside the model. The page Charge
pump characterisation holds every figure with the run that made it; it is
written by ``taylift characterise-pump --table``. Its findings:

The figures below are those of the runs of commit f82f7bc,
from the stored states where the corner has one and from the model's values
at the other corners.

- At ss 125 C and ff -40 C every row holds on the schematic. The closest is
  the mode bench's largest MOS voltage at ff -40 C, 1.906 V against the
  1.95 V rating.
- At the crossing of ss, -40 C and VDD 1.08 V the N=1 output is 1.885 V,
  under the 1.9 V of ``vout_n1``. The specification gives no supply range
  and sign-off runs at 1.2 V, so this is a listed miss, not a row; it marks
  the supply's lower edge for N=1 at about 1.1 V.
- At 10 uA, ten times the specified load, the pump collapses in simulation:
  at N=4 the output falls below 0 V, and at N=1 the bypassed taps swing
  below VDD. The model predicts 2.47 V and 1.29 V there. An N=4 run at
  10 uA on the netlist before the mode-change fixes settled at -1.46 V,
  against -1.45 V now. The collapse was not analysed further and is a listed miss. From
  0.1 to 3 uA the outputs lie within 3 % of the model. The simulated
  efficiency, read from the counted supply charge, is 22 % above the model's
  at 0.1 uA and 13 % above at 0.3 uA, where the logic's switching
  dominates.

Edges, gap and idle current
---------------------------

The plate edges, the gap between the two phases at the plates and the idle
current are set by the same few sizes, the delay lines of the clock generator
and the plate driver chains. A wider gap costs efficiency, because both PMOS
of every stage conduct back into the pumping capacitors while both plates of
the stage are low. Larger drivers give faster edges but draw more switching
and leakage current. You study these sizes together with
``taylift study-pump``, which takes the sizes file and one ``--variant`` for
each set of sizes, a name followed by the keys it changes::

   taylift study-pump design/sky130/charge_pump.json --variant committed \
       --variant delay_short delay.nmos.l_um=0.5 delay.pmos.l_um=0.5

A variant can change the delay inverters (``delay.nmos``, ``delay.pmos`` and
``delay.inverters``) and the plate drivers (``driver.nmos``, ``driver.pmos``,
``driver.taper`` and ``driver.inverters``). The command writes each
variant's sizes file and netlists to ``build/runs/study/VARIANT``, runs the
benches below in a folder of their own beside them, two at a time with one
ngspice thread each, and writes every figure to
``build/runs/study/study.json``. It then prints the targets that each variant
misses, and a run that fails counts as a miss.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - run
     - conditions
     - figures
   * - ``edges_tt``, ``edges_ff_hot``
     - N=4, 1 uA, 100 pF, every pump node precharged at the model's settled
       value at tt, 10 cycles of which the first is not kept
     - slowest plate edge, least gap of each edge over the four stages
   * - ``settled_tt``
     - the same, run until the output drifts by 0.1 mV per cycle or less, or
       for 300 cycles
     - efficiency over the last 10 whole periods, with the change of energy
       in the load capacitor counted as delivered
   * - ``idle_ff_27c_n4``, ``idle_ff_27c_n1``
     - DC operating point at ff and 27 C, ``clk`` and ``dis`` low, no load,
       gmin 1e-15 S
     - current drawn from ``vdd``

An edge is timed from 10 to 90 % of VDD. The gap of a stage is taken from the
10 % crossing of the falling plate to the 10 % crossing of the rising plate,
so an overlap gives a negative gap. The first edge (a-b) has plate ``pa_k``
falling and ``pb_k`` rising, and the second (b-a) the reverse. The targets
are a plate edge of 5 ns or less at both corners, a gap of 1 to 3 ns on both
edges at tt, and an idle current of 5 nA or less at each count.

The idle operating point starts from ``.nodeset`` values that hold the count
latch at N, release the hold latch and put every pump node at VDD. Gmin
stepping is turned off, because it leaves the latch at mid-supply, and so is
the transient fallback, because it gives the floating pump nodes a value that
is no DC state. A point is taken only if it converged, the count and hold
latch nodes sit within 10 % of VDD of their rails, ``vdd`` supplies current,
and the currents of all sources sum to within 1 % of that current. Note that
ngspice can report a point as converged whose currents do not balance. An
earlier netlist of the ``delay_four`` variant below gave 337 nA drawn from
``vdd`` with 0.05 nA returned through ``vss``, and the current one gives
227 nA flowing into ``vdd`` at N=1, at a gmin of 1e-15 S and of 1e-18 S
alike. You can repeat the idle points at another gmin with ``--idle-gmin``.

The edge runs use a reltol of 1e-5. At the default of 1e-3 the slowest edge
at tt measured 0.75 ns instead of 0.27 ns. A check run with the time step
bounded to 20 ps over three cycles at tt gave the same edge and gaps within
2 ps.

The table below comes from one run of the command with every variant listed,
on the committed sizes file and pump netlist (``build/runs/study/study.json``
holds their checksums). Each row is named by its words after ``--variant``::

   taylift study-pump design/sky130/charge_pump.json --jobs 2 \
       --variant committed \
       --variant delay_short delay.nmos.l_um=0.5 delay.pmos.l_um=0.5 \
       --variant delay_four delay.inverters=4 delay.nmos.l_um=0.42 delay.pmos.l_um=0.42 \
       --variant driver_half driver.nmos.w_um=1.8 driver.pmos.w_um=5.4 \
       --variant driver_small driver.nmos.w_um=1.8 driver.pmos.w_um=5.4 driver.taper=3 \
       --variant driver_taper3 driver.taper=3 \
       --variant driver_four driver.inverters=4 driver.taper=2

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 12 16

   * - variant
     - edge tt, ``ff_hot`` (ns)
     - gap tt a-b, b-a (ns)
     - gap ``ff_hot`` a-b, b-a (ns)
     - efficiency tt (%)
     - idle N=4, N=1 (nA)
   * - ``committed``
     - 0.274, 0.192
     - 1.43, 1.85
     - 0.85, 1.14
     - 81.0
     - 0.0525, 0.0491
   * - ``delay_short delay.nmos.l_um=0.5 delay.pmos.l_um=0.5``
     - 0.273, 0.191
     - 0.68, 1.10
     - 0.40, 0.69
     - 82.6
     - 0.0525, 0.0491
   * - ``delay_four delay.inverters=4 delay.nmos.l_um=0.42
       delay.pmos.l_um=0.42``
     - 0.273, 0.192
     - 1.30, 1.72
     - 0.76, 1.04
     - 81.2
     - 0.0532, failed
   * - ``driver_half driver.nmos.w_um=1.8 driver.pmos.w_um=5.4``
     - failed
     - failed
     - failed
     - failed
     - failed
   * - ``driver_small driver.nmos.w_um=1.8 driver.pmos.w_um=5.4
       driver.taper=3``
     - 0.234, 0.170
     - 1.64, 2.05
     - 0.93, 1.21
     - 82.8
     - 0.0365, 0.0330
   * - ``driver_taper3 driver.taper=3``
     - 0.184, 0.139
     - 1.78, 2.21
     - 1.05, 1.34
     - 79.8
     - 0.0569, 0.0535
   * - ``driver_four driver.inverters=4 driver.taper=2``
     - 0.141, 0.095
     - 1.80, 2.22
     - 1.06, 1.35
     - 77.6
     - 0.0651, 0.0617

Every plate edge is far inside 5 ns and every idle current far inside the
budget, so the gap decides. ``delay_short`` misses the 1 ns gap at tt.
``driver_half`` does not run, because its taper of 6 leaves the first
inverter of each driver 0.3 um wide, below the least width of the kit's
``nfet_01v8`` models. The least gap lies at stage 4 on both edges in every
variant. In the ``committed`` run at tt the rising plate of stage 4 sat
16 mV above ground in the middle of the gap, while those of stages 1 to 3
dipped to between -0.11 and -0.13 V as their drivers switched, so the plates
of stage 4 passed 10 % 0.17 to 0.19 ns earlier. The
gap at ``ff_hot`` is below 1 ns in most variants, which the ``nonoverlap_mc``
row allows, since it bounds the gap at tt only.

The committed sizes are kept for this release. They meet every target of the
study, and every figure in this guide and in sign-off is of them. Variant
``driver_small`` does better on each count: 82.8 % efficiency at tt against
81.0 %, the least idle current, and a least gap of 1.64 ns at tt, which
leaves 0.64 ns to the 1 ns of the ``nonoverlap_mc`` row where the committed
sizes leave 0.43 ns. It is not taken yet, because the search chooses the
driver and would overwrite one written into the sizes file outside it, and
because neither the mismatch samples of ``nonoverlap_mc`` nor the start-up at
``ss_cold``, which meets its limit by only 0.5 us, have been run on it.

Each settled run took 150 to 300 s of wall time, each edge run 80 to 130 s
and each idle point 10 to 17 s, two runs at a time, and the whole study took
1310 s.

Doubler stage
-------------

The doubler stage cell ``pump_stage`` is the part that is drawn so far, on
SKY130. Its sizes are read from ``design/sky130/pump_stage.json``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - ``in``
     - input
     - stage input, from ``vdd`` or the tap below
   * - ``out``
     - output
     - stage output, to the tap above or ``vout``
   * - ``phi1``
     - input
     - clock phase on the bottom plate of the capacitor at node ``a``
   * - ``phi2``
     - input
     - clock phase on the bottom plate of the capacitor at node ``b``
   * - ``vss``
     - supply
     - substrate

The stage contains:

- an NMOS cross-coupled pair (``nfet_01v8``) from ``in`` to the internal
  nodes ``a`` and ``b``, placed in deep n-well with its p-well tied to ``in``
- a PMOS cross-coupled pair (``pfet_01v8``) from ``a`` and ``b`` to ``out``,
  in an n-well tied to ``out``
- two MIM capacitors (``cap_mim_m3_1``) of C_k/2 each, with the top plates
  on ``a`` and ``b``

C_k is the pumping capacitance of the whole stage. The deep n-well is tied
to ``out``. Its diode to the p-well then conducts from ``in`` to ``out`` and
bounds the reverse voltage across a stage while the output is discharged.
Each MIM is drawn as units of at most 30 um a side, and the netlist writes the
unit count as ``m`` so that LVS compares like with like. With the clock
running, ``a`` and ``b`` swing between ``in`` and ``in`` + VDD, which keeps
every device within VDD plus the ripple.

Specification
-------------

The limits are set in ``signoff/pump_sky130.limits.toml`` and
``signoff/pump_sg13g2.limits.toml``. The table below is a summary only.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - row
     - figure
     - limit
     - kind
   * - vout_n4
     - output, N=4, 1 uA, 100 pF
     - >= 3.8 V
     - binding
   * - vout_n1
     - output, N=1, 1 uA, 100 pF
     - >= 1.9 V
     - binding
   * - efficiency_n4
     - load power over supply power, N=4, 1 uA, clock generator and drivers
       included
     - >= 40 %
     - binding
   * - rise_time
     - clock start to 90 % of the settled output, N=4, 1 uA, 100 pF
     - <= 200 us
     - binding
   * - ripple_n4, ripple_n1
     - peak-to-peak output, 1 uA, 100 pF
     - <= 50 mV
     - binding
   * - leakage_n4, leakage_n1
     - supply current, clock stopped, no load, 27 C
     - <= 10 nA
     - binding
   * - area
     - pump area
     - <= 40000 um2
     - stretch
   * - nonoverlap_mc
     - gap between the phases at the pumping capacitors, 40 fixed-seed
       mismatch samples at tt
     - >= 1 ns
     - binding
   * - mode_overstress
     - largest voltage between two terminals of any MOS over every mode
       change (the project's own row)
     - <= 1.95 V (SKY130), <= 1.65 V (SG13G2)
     - binding

The sign-off corners are tt at 27 C, ``ss_cold`` (ss at -40 C with low
resistance and capacitance) and ``ff_hot`` (ff at 125 C with high resistance
and capacitance). On SG13G2 the low and high corners are ``bcs`` and
``wcs``. The leakage rows run at 27 C at each corner.
