Flash slice layout
==================

The flash slice is drawn by ``layout/flash_slice.tcl``, a Magic batch script that places every device from the kit's own generators and wires them with paint and vias. It writes ``build/layout/flash_slice.mag`` and the generated device cells beside it. The slice is rebuilt with ``make layout`` and judged with ``signoff run signoff/flash_slice.toml``.

Floorplan
---------

The slice is one row of seven comparator tiles, 20.4 um wide and 35.2 um high, in threshold order from xc0 at the left to xc6 at the right. Above the row lie the clock tree, a bus of nine reference tracks, the ladder and the four MIM capacitors.

Each tile holds one StrongARM comparator and its SR latch:

- The NMOS row holds M5, M6, M3, M1, M2, M4, M7 and then the latch's four NMOS. The PMOS row above it holds M10, M8, M9, M11 and then the latch's four PMOS.
- Every transistor has its gate taken out on one side and its source and drain on the other, to horizontal third-metal tracks in three channels: below the NMOS row, between the rows and above the PMOS row. The comparator outputs and the latch outputs are joined across the channels on fourth metal.
- A p+ ring surrounds the NMOS row and an n+ ring surrounds the PMOS row inside the n-well. Each ring is tied to its supply strap at both ends.
- vss and vdd run as 3 um straps of third metal along the bottom and the top of the row. inp and inn run through every tile on one track each.

The ladder is one straight row of the eight ``res_high_po`` segments, all 8 um wide at a 9 um pitch, joined alternately at the top and the bottom so that refn and refp both end at the bottom. Each tap drops on fourth metal to its bus track, and each comparator takes its two references from the bus on fourth metal. The MIM capacitors sit above the ladder at a 28 um pitch.

Ports
-----

Every port is labelled on third metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Place
   * - ``inp``, ``inn``
     - Input tracks through the row
   * - ``refp``, ``refn``
     - Ends of the reference bus
   * - ``ckc``
     - Root of the clock tree
   * - ``d0`` to ``d6``
     - Latch output track of each tile
   * - ``vdd``, ``vss``
     - Supply straps

Matching
--------

We took these measures:

- The seven comparators are drawn from one tile at one pitch, so each sees the same wiring.
- Within a tile the input pair M1 and M2 sits in the middle of the NMOS row, with the reference pair M3 and M4 and then M6 and M7 mirrored on either side. Each device of a pair has equal neighbours at equal pitch.
- The output tracks are ordered so that each output has its counterpart's mirror as its other neighbour.
- The ladder segments share one width and one pitch.
- The clock reaches the comparators through a binary tree over eight leaf places with the eighth left out. Every comparator sees the same length of wire from the root, and the last branch carries one comparator instead of two.

We did not take these measures:

- The pairs are not interdigitated or common-centroid. That needs two fingers a device, and Magic extracts each finger as a device, which would raise the slice from 145 to 173 devices against the specification's limit of 150.
- No dummy poly is drawn at the row ends. M1 to M4 sit in the middle of the row, away from the ends.
- The tap wires are not of equal length. Each tap runs along its bus track to its comparators, so the wire length grows with the distance from the ladder. Equal lengths would need meanders on fourth metal across the row.
- The clock still couples 1.66 fF into each comparator's outp against 1.27 fF into its outn (extracted slice, ``signoff extract signoff/flash_slice.toml``). Its source was not found.

Results
-------

These figures come from the extracted layout, by ``signoff run signoff/flash_slice.toml``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Limit
   * - DRC, Magic and the kit's KLayout deck
     - 0 errors
     - 0
   * - LVS
     - match, 145 devices
     -
   * - ``flash_slice.area_um2``
     - 11,641
     -
   * - ``flash_slice.wiring_fF``
     - 1,297
     -
   * - ``comparator_resolve`` at tt, ss and ff
     - not measured
     - 600 ps

The resolve row is not met. On the extracted slice some comparators keep the decision they made before, so the bench's measures for them find nothing and the row has no value at any corner. At tt and ff comparators 0 to 2 miss their steps (at tt also one step of comparator 6), and at ss seven of the fourteen steps are missed, spread over all seven comparators. The schematic gave 449 ps at ss. The planted fault ``layout_contact`` leaves out the via at the ladder's middle tap, and LVS fails on it as it should.

Rebuild
-------

.. code-block:: sh

   make layout
   signoff extract signoff/flash_slice.toml
   signoff run signoff/flash_slice.toml
