Charge pump
===========

The charge pump is a four-stage cross-coupled (Pelliconi) pump that raises a
1.2 V supply to a higher output for a harvester node. It runs from a 1 MHz
clock and delivers 1 uA into a 100 pF load. You select the number of active
stages N from 1 to 4 with ``n[1:0]``. Bypass switches across stages 1 to 3
short the unused lower stages, which keeps the active stages at the top.

.. note::

   On SKY130 the whole block exists as a schematic, generated from
   ``design/sky130/charge_pump.json``, and its benches run in ``signoff run``
   on that schematic. Its layout, the mode-change and clock-phase benches,
   and the SG13G2 block are not built yet. Of the layout only the doubler
   stage cell ``pump_stage`` is drawn, on SKY130.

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
     - discharge, active high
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
  VDD. A shorter pulse only delays the new count, because the hold latch
  keeps the clocks stopped and ``byp[3:1]`` low until the detector reports
  the pump discharged. The discharge time for 100 pF has not been measured
  by a bench yet.
- ``dis`` must be high at power-up, so that ``n`` is defined.

You change the count in four steps:

#. Set ``n[1:0]`` to the new count. You can do this before or after the next
   step.
#. Assert ``dis``.
#. Wait until ``vout`` and every tap are within 0.4 V of VDD.
#. Deassert ``dis``. The new count takes effect and the stages start pumping.

Circuit
-------

Every size comes from ``design/sky130/charge_pump.json``. The search chooses
the stage switches, the MIM units and the last driver inverter (``nmos``,
``pmos``, ``mim``, ``driver``); the other groups (``logic``, ``clock_gate``,
``phase_buffer``, ``delay``, ``enable_buffer``, ``bypass``, ``discharge``,
``detector``) are set by hand and kept by the search when it writes the file.
``taylift netlist design/sky130/charge_pump.json --write pump`` writes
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
       transparent while ``dis`` is high. Its outputs feed the thermometer
       decoder (``byp_1`` = NAND(n1, n0), ``byp_2`` = NOT n1, ``byp_3`` =
       NOR(n1, n0)), whose outputs are held low while the pump is held.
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
       pump is held. A small PMOS from each stage's plate node ``a`` lifts
       ``h_k`` to the tap once a cycle while the stage pumps, so the switch
       stays off as the pump starts.
   * - detector
     - For each tap a sensing PMOS with its gate two diodes below the tap, or
       at a reference once the tap is low, read through a stack of the taps
       below into a current mirror, and compared with a replica PMOS whose
       source is ``vdd``. The hold latch clears once ``dis`` is low and every
       tap's current is below the replica's.

Each stack of NMOS between a tap and a low node has its gates at the taps
below it, so that each device spans about one stage step, and every NMOS sits
in its own isolated well tied to its source.

Simulated performance
---------------------

The figures below come from the schematic at the three sign-off corners,
from ``signoff sim signoff/pump_sky130.toml BENCH --schematic`` for each of
the benches ``n4``, ``n3``, ``n2``, ``n1``, ``startup`` and ``idle``, with the
model's prediction from ``taylift compare-pump design/sky130/charge_pump.json
--runs ...`` on those runs. CI reruns the same benches in ``signoff run``.
Every settled run stopped with a drift between 93 and 100 uV per cycle.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure (ngspice / model)
     - tt
     - ``ss_cold``
     - ``ff_hot``
   * - ``vout`` N=4 (V)
     - 5.630 / 5.631
     - 5.593 / 5.590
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
     - 2.288 / 2.258
     - 2.309 / 2.285
   * - efficiency N=4 (%)
     - 80.25 / 77.08
     - 82.45 / 79.49
     - 79.99 / 72.62
   * - ripple N=4 (mV)
     - 4.65 / 4.57
     - 3.80 / 3.49
     - 5.34 / 6.02
   * - ripple N=1 (mV)
     - 4.78 / 4.57
     - 4.06 / 3.49
     - 5.42 / 6.02
   * - rise time (us)
     - 129.0 / 125.9
     - 199.5 / 184.7
     - 98.1 / 97.5
   * - idle N=4, 27 C (nA)
     - 0.0135 / 0.0062
     - 0.0050 / 0.0013
     - 0.0538 / 0.0281
   * - idle N=1, 27 C (nA)
     - 0.0130 / 0.0062
     - 0.0051 / 0.0013
     - 0.0503 / 0.0281
   * - largest voltage across a MOS (V)
     - 1.621
     - 1.575
     - 1.698

The rise time at ``ss_cold`` meets its 200 us limit by only 0.5 us. The
model's rise time is 8 % short of the simulation there, more than the 7.5 %
margin the search held, so the next sizing pass must carry the whole pump's
miss. The idle currents are two to four times the model's, all below 0.06 nA.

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
