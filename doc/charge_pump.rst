Charge pump
===========

The charge pump is a four-stage cross-coupled (Pelliconi) pump that raises a
1.2 V supply to a higher output for a harvester node. It runs from a 1 MHz
clock and delivers 1 uA into a 100 pF load. You select the number of active
stages N from 1 to 4 with ``n[1:0]``. Bypass switches across stages 1 to 3
short the unused lower stages, which keeps the active stages at the top.

.. note::

   Only the doubler stage cell ``pump_stage`` is drawn so far, on SKY130.
   The rest of the block described here is not built yet, and none of its
   figures has been simulated.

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
  ``byp[3:1]``, and a clock gate for each stage
- a tapered inverter chain for each pumping capacitor plate, which drives the
  plate from 0 V to VDD
- four doubler stages in series from ``vdd`` to ``vout``, with the taps
  ``out_1`` to ``out_3`` between them
- a PMOS bypass switch ``mb_k`` across each of stages 1 to 3
- discharge legs on ``vout`` and on every tap, which stop at VDD level
- a latch on ``n[1:0]`` that is transparent only while ``dis`` is high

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
- ``dis`` must stay high until ``vout`` and every tap are within 0.4 V of
  VDD. The discharge time for 100 pF has not been simulated yet.
- ``dis`` must be high at power-up, so that ``n`` is defined.

You change the count in four steps:

#. Set ``n[1:0]`` to the new count. You can do this before or after the next
   step.
#. Assert ``dis``.
#. Wait until ``vout`` and every tap are within 0.4 V of VDD.
#. Deassert ``dis``. The new count takes effect and the stages start pumping.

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
