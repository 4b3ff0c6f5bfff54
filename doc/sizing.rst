Sizing tool
===========

The sizing tool predicts every figure of a cross-coupled charge pump from the
kit's device data, searches the sizes that meet the specification with the
least pumping capacitor area, and compares each prediction with ngspice. The
model is analytic, so one evaluation takes well under a millisecond, and a
search of 400 trials takes about 16 s.

Model
-----

The model takes a pump of N built stages, each with a pumping capacitance C
over both plates, its switch sizes, its plate drivers and the gap between the
plate phases, and returns the settled figures with A of the stages pumping.
Without kit data the switches are ideal and the result is the ideal-switch
limit. With kit data the device figures of the sign-off corner are
interpolated over gate length.

Output
   Each stage adds the open-load step ``VDD * C / (C + Cpar)``, where ``Cpar``
   is the gate and junction capacitance of the four switches on the top plates.
   It loses the drop across its switched-capacitor resistance, which for a
   branch of ``Cb = C / 2`` charged through ``Rn`` and emptied through ``Rp``
   within a window T of each half period is

   ::

      R = (1 - exp(-a - b)) / (f Cb (1 - exp(-a)) (1 - exp(-b))),  a = T / (Rn Cb),  b = T / (Rp Cb)

   and falls to ``1 / (f Cb)`` for ideal switches. The stage resistance is
   half of it. Each stage carries the load and half of its own reverse current
   (below). A bypass resistance adds ``Iload * Rbypass`` when fewer stages pump
   than are built.

Reverse charge
   While both plates of a stage are low, both PMOS conduct from the stage
   output back into the top plates, in saturation and with the loaded stage
   step as their gate drive, for the gap and the part of each plate edge that
   keeps them on (``1 - Vth / VDD`` of the ramp). With an overlap both NMOS do
   the same into the stage input. The charge raises the nodes it enters, and
   the drive is taken half that rise lower. Half of the charge enters the node
   whose plate rises next and is pumped back out, so the output drop carries
   half, while the drivers supply all of it. Only the top stage, whose output
   holds the load capacitor, keeps this current for the whole gap. A tap below
   it holds only junctions and falls until the next stage's NMOS pair turns on
   and feeds it from that stage's low plate nodes; the fall at which both
   pairs carry the same current sets the tap's reverse current. On SKY130 the
   NMOS and PMOS thresholds add up to more than the step, so a tap is never
   fed, and on SG13G2 it is.

Supply current
   The input draws the load current. Each pumping stage's drivers supply the
   load current, the reverse current, the charge of ``Cpar`` through the
   pumping capacitor, and the bottom-plate loss ``alpha * C * VDD * f``. Each
   plate driver is a chain of inverters at a taper, whose gate and drain
   capacitance switches once a period, whose shoot-through follows Veendrick's
   ``beta / 12 * (VDD - 2 Vth)^3 * tau`` with the previous inverter's edge as
   tau, and whose off and gate currents are taken at the corner's temperature.
   The efficiency counts all of it. The core efficiency counts only the input
   and the pumping charge, as a bench with ideal plate sources measures it.

Ripple
   The top stage hands the load's charge to the output through its PMOS with
   the time constant ``Rp * Cb * Cload / (Cb + Cload)``, and the output droops
   on ``Cload + Cb`` for the rest of the half period. One gap's reverse charge
   adds its own droop.

Rise time
   The time to 90 % is ``ln(10) * Cload * (s * Rout + k * N * (Rn + Rp))``,
   where ``Rout`` is the output resistance and s and k are fitted per corner
   by ``taylift fit-rise`` against start-up runs from 0 V at four switch sizes
   (0.5/0.5, 1/0.35, 1/Lmin and 2/Lmin um) at the capacitance of the sizes
   file. A fit serves capacitances within 10 % of its own, and the comparison
   says so otherwise.

Idle current
   With the clock stopped each pair of complementary plate chains holds one
   device of each type off and one on, so the idle current is the off and gate
   current of every inverter at 27 C, over every built stage.

Device data
-----------

``taylift characterise KIT`` runs single devices at each sign-off corner, at
a width of 2 um and lengths from the kit's least to 0.5 um, with the body at
the source as the stage's wells tie it. It writes the on-resistance at 50 mV,
the saturation current and threshold at VDD, the gate and drain capacitance
per um, the off current and the gate current at the corner's temperature and
at 27 C, and the MIM's area and edge terms fitted over three unit sizes.
Leakage runs use a gmin of 1e-21 S and are repeated at 1e-24 S, and the
command fails if a figure moves by more than 1 %. The bottom-plate ratio is
the area capacitance of the MIM's bottom metal to substrate in the kit's Magic
extraction rules over the MIM's area capacitance.

Note that the off current per um depends on the width on both kits (on SG13G2
at L 0.13 um it goes from 22 to 63 pA/um between 0.5 and 10 um), while the
model scales the 2 um figure with the width.

Search
------

``taylift size KIT`` searches the MIM unit and count, the switch widths and
lengths, the last driver's width (its PMOS at a fixed ratio and at L 0.25 um)
and the taper, and the gap, with a TPE sampler of fixed seed and trial count.
It minimises the pumping MIM area of the four stages. Each row of the limits
file is predicted at every sign-off corner and held at its worst corner with a
margin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - rows
     - margin
   * - vout_n4, vout_n1
     - the larger of the recorded output miss and 1 %
   * - efficiency_n4
     - the larger of the recorded efficiency miss and 10 %
   * - ripple_n4, ripple_n1
     - the larger of the recorded ripple miss and 15 %
   * - rise_time
     - the larger of the recorded rise-time miss and 7.5 %
   * - leakage_n4, leakage_n1
     - 5 nA, the idle budget per pump
   * - nonoverlap_mc
     - 0.5 ns, since the model has no mismatch
   * - area
     - none, a stretch row, estimated from the pumping MIM area and printed

The floors exist because the misses are recorded at the sizes of the previous
search, and the next one picks other sizes. After the search the gap is set to
the least that keeps every row, since the area does not depend on it. The
search then runs the start-up bench at ``ss_cold`` on its result and exits
non-zero if that misses the rise-time limit. When no trial meets every row it
exits non-zero and prints the best trial with each row it misses.

Comparison
----------

``taylift compare`` chains 1 to 4 stages of each kit's schematic netlist with
ideal plate sources at the gap and edge of the sizes file, 1 uA and 100 pF,
every node precharged at the model's value, and runs until the cycle mean
drifts by 0.1 mV per cycle or less, or for 300 cycles. The efficiency is taken
over whole periods and counts the change of energy in the load capacitor. The
start-up runs start from 0 V and stop at 90 % of the settled output of the
precharged N=4 run. The table marks every output miss over 10 %.

On the committed sizes (``taylift compare --jobs 4``, run folders
``build/runs/compare_KIT_CORNER_N``) the largest misses were:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - figure
     - SKY130
     - SG13G2
   * - output
     - +0.13 % (ff_hot, N=1)
     - +0.20 % (ss_cold, N=1)
   * - core efficiency
     - +1.40 % (tt, N=4)
     - +6.43 % (ff_hot, N=4)
   * - ripple
     - +2.68 % (ff_hot, N=1)
     - +7.21 % (ff_hot, N=4)
   * - rise time
     - +6.17 % (ss_cold)
     - +1.62 % (ff_hot)

The model's efficiency is lower than ngspice on SG13G2 at N=2 to 4, the
variants whose taps are fed. The tap term is the likely cause, but no run has
isolated it. The model's ripple is low by up to 7 %. The rise fit is poorest
on SKY130 at 1/0.35 um switches (29 % at ``ss_cold``), a point that its two
terms do not follow.
