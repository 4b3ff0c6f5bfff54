Fuse read path
==============

The fuse read path reads an 8-bit trim word from a poly-fuse array. Each bit
has a fuse leg, a reference leg and a latched sense stage, and the result is
held in an always-powered static latch that drives ``q``. The path is powered
only during a read and draws no static current from the legs between reads.

.. note::

   The fuse read path is not built yet. This page describes the design that
   it will keep. It will first be built at schematic level, and its layout
   will follow in a later release.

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
   * - ``rd``
     - input
     - read enable, active high
   * - ``strobe``
     - input
     - sense latch fire, active high
   * - ``q[7:0]``
     - output
     - read bits (1 is blown)

Fuse and reference legs
-----------------------

The fuse is a poly link (``res_xhigh_po`` on SKY130, ``rppd`` on SG13G2). An
intact link is drawn at the size that the sizing tool chooses. A blown link is
modelled as the same poly type at ten times the intact resistance, which is
the lowest resistance after programming that the design must resolve. The
reference leg uses the same poly type at the geometric mean of the two, about
3.2 times the intact resistance. The sense stage then sees the same
resistance ratio for an intact and a blown link.

Read sequence
-------------

#. Assert ``rd``. A header switch powers the legs and the sense stages.
#. Wait for the legs to settle, then assert ``strobe``. Each cross-coupled
   sense latch compares its fuse leg voltage with its reference leg voltage.
#. An internal capture signal closes the output latch, which then holds the
   word on ``q[7:0]``.
#. Deassert ``rd`` and ``strobe`` in either order. The header stays on until
   the output latch has closed, whichever of the two falls first, and then
   turns off.

``q[7:0]`` keeps the word after the header is off and until the next read.
Because the output latch closes before the sense stage loses its supply, the
order in which you deassert ``rd`` and ``strobe`` does not change the stored
word. The settling time before ``strobe`` is chosen by the sizing tool
and is not given yet.

Verification
------------

The ``fuse_read`` testbench builds the 8-bit array twice, with the patterns
0xA5 and 0x5A, reads each, counts misreads after the header is off, and
prints ``misreads`` and ``energy_pj`` (supply energy of the whole read divided
by 8). The ``fuse_order`` testbench reads both patterns once with ``rd``
falling first and once with ``strobe`` falling first, and prints
``misreads`` after the header is off. Neither testbench is built yet.

The limits are set in ``signoff/fuse_sky130.limits.toml`` and
``signoff/fuse_sg13g2.limits.toml``, at the same sign-off corners as the
charge pump.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - row
     - figure
     - limit
     - kind
   * - read_correct
     - bits read wrong, both patterns, every corner
     - 0
     - binding
   * - read_energy
     - read energy per bit
     - <= 50 pJ
     - stretch
   * - read_mc
     - bits read wrong, both patterns, 40 mismatch samples
     - 0
     - stretch
   * - read_order
     - bits of ``q`` wrong after the header is off, both patterns, both
       orders of ``rd`` and ``strobe`` falling (the project's own row)
     - 0
     - binding
