Flash slice layout
==================

The flash slice is drawn by ``layout/flash_slice.tcl``, a Magic batch script that places every device from the kit's own generators and wires them with paint and vias. It writes ``build/layout/flash_slice.mag`` and the generated device cells beside it. The slice is rebuilt with ``make layout`` and judged with ``signoff run signoff/flash_slice.toml``.

Floorplan
---------

The slice is one row of seven comparator tiles at a 20.4 um pitch, in threshold order from xc0 at the left to xc6 at the right. The clock tree lies below the row. Above it lie the reference bus, the ladder and the four MIM capacitors. The tile itself is 11 um wide, and the pitch is kept at 20.4 um because the capacitor row above sets the width of the slice.

Each tile holds one StrongARM comparator and its SR latch, mirror-symmetric about the tile's vertical axis. The left half holds M1, M3, M6, M8, M10 and the latch's q side (P1a, P1b, N1a, N1b), and the right half holds their partners. From the bottom up the tile contains:

- the latch NMOS inside its own p+ ring, under a 1.4 um vss strap on third metal,
- one PMOS row in an n-well with an n+ ring, the comparator's M10 and M8 next to the axis and the latch PMOS outside them, under a 0.6 um vdd strap,
- the comparator NMOS inside a second p+ ring: M6 and M7, then the input row with M1 and M2 next to the axis and M3 and M4 outside them, then M5 on the axis under a 1.8 um vss strap.

The two vss straps are joined on fourth metal at every tile edge. The input row's drains sit directly above the source of M6 or M7, so xl is one first-metal strip from M1 down to M6 with a short bar to M3. The tail joins the four sources on a second-metal bar and rises on the axis to M5. M5 is one device (W = 4 um) with its gate on the axis, because two fingers would extract as two devices. Its drain and source therefore sit 0.22 um either side of the axis.

The comparator outputs run on second metal from the drains of M6 and M8 down to the gate contacts of the latch PMOS, and cross to the opposite gates on first metal between the two rings. The two crossings sit at 6.75 and 7.15 um, which is the only departure from mirror symmetry inside the comparator. The latch outputs cross on third metal between the latch rows, and only q leaves the tile, as ``d``.

Every internal net of the comparator (xl, xr, tail, outp, outn) and of the latch (n1, n2) stays on local interconnect, first and second metal. Only inp, inn, the two references, ckc, vdd, vss and d leave the tile. inp and inn run through every tile on third metal with the references' short third-metal stubs between them. The upper vss strap stays 2.3 um clear of inn, so that inn carries 10.3 fF to vss against 9.2 fF on inp. With the strap 0.75 um from inn the figures were 14.4 and 9.2 fF, inp fell further than inn at every clock edge, and xc6 took 601 ps at tt. The clock rises from the tree on fourth metal along the axis, lands on the gates of M10 and M11 and continues to the gate of M5.

The ladder is one straight row of the eight ``res_high_po`` segments, all 8 um wide at a 9 um pitch, joined alternately at the top and the bottom so that refn and refp both end at the bottom. Each tap drops on fourth metal to its bus track, and each comparator takes its two references from the bus on fourth metal. The bus tracks are 0.3 um wide at a 1.2 um pitch and run only between their outermost taps. The MIM capacitors sit above the ladder at a 28 um pitch.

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
     - Left ends of their bus tracks
   * - ``ckc``
     - Root of the clock tree, below the row
   * - ``d0`` to ``d6``
     - Latch q crossing of each tile
   * - ``vdd``, ``vss``
     - vdd strap and the upper vss strap

Matching
--------

We took these measures:

- The seven comparators are drawn from one tile at one pitch, so each sees the same wiring.
- Every wire of a left net has a mirror image on its partner net. The exceptions are the output and latch crossings, which sit at two heights each, the input tracks, the d port, and M5's drain and source.
- Each output runs 0.55 um clear of the other output's gate line, and the crossings lie between the two rings, away from their local interconnect.
- The gates of M10 and M11 are contacted at the bottom of the PMOS row, so the clock's via stack sits 2.4 um below the crossings. With the contacts at the top, the stack sat next to the lower crossing and the clock coupled 0.09 fF more into outn than into outp.
- A 0.6 um poly stripe is drawn 1.5 um outside the gate of M3 and of M4, the same pitch as M3 to M1. It crosses no diffusion, so it is no device and the slice keeps its 145 devices. The stripes float.
- The ladder segments share one width and one pitch.
- The clock reaches the comparators through a binary tree over eight leaf places with the eighth left out, so every comparator sees the same length of wire from the root.

We did not take these measures:

- The pairs are not interdigitated or common-centroid. That needs two fingers a device, and Magic extracts each finger as a device, which would raise the slice from 145 to 173 devices against the specification's limit of 150. Whether LVS would merge a two-finger M5 against the schematic's single device was not tried.
- The dummies stand only outside the reference devices. The gap between M1 and M2 holds the tail's contacts.
- The tap routes are not of equal length. Each tap drops straight to its bus track, and the bus tracks of t1 and t7 run almost the whole row, because xc0 and xc6 at the two ends share them. Equal lengths would add capacitance to every tap, which the outer comparators cannot afford (see Results).

The symmetry was checked on the extracted slice (``signoff extract signoff/flash_slice.toml``) by summing the capacitors of ``build/extracted/flash_slice.spice`` per net with a short script. The seven tiles agree within 0.01 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Capacitance of each comparator
     - Left
     - Right
     - Difference
   * - outn, outp (total wiring)
     - 4.18 fF
     - 4.19 fF
     - 0.02 fF
   * - xl, xr (total wiring)
     - 1.32 fF
     - 1.32 fF
     - 0.00 fF
   * - ckc into outn, outp
     - 0.108 fF
     - 0.093 fF
     - 0.015 fF
   * - q, qb (total wiring)
     - 4.09 fF
     - 3.79 fF
     - 0.30 fF

The clock still favours outp, through the lower crossing. The q side carries the d port and its label pad.

Results
-------

These figures come from the extracted layout, by ``signoff run -j 4 signoff/flash_slice.toml``.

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
     - 10,281
     -
   * - ``flash_slice.wiring_fF``
     - 671
     -
   * - ``comparator_resolve`` at tt
     - 559 ps (xc6, d6 rising)
     - 600 ps
   * - ``comparator_resolve`` at ss
     - 612 ps (xc0, d0 falling)
     - 600 ps
   * - ``comparator_resolve`` at ff
     - no value (xc0 and xc6 never change)
     - 600 ps

The resolve row is met at tt only. Every step is measured at tt and ss, and twelve of fourteen at ff. Each comparator's rise and fall times, in ps, are:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - xc0
     - xc1
     - xc2
     - xc3
     - xc4
     - xc5
     - xc6
   * - tt
     - 382, 511
     - 401, 440
     - 409, 431
     - 406, 433
     - 403, 437
     - 415, 428
     - 559, 411
   * - ss
     - 493, 612
     - 512, 578
     - 517, 571
     - 513, 573
     - 510, 577
     - 520, 571
     - 564, 555
   * - ff
     - none
     - 309, 334
     - 317, 324
     - 315, 325
     - 313, 327
     - 325, 319
     - none

xc1 to xc5 resolve within 440 ps at tt and 578 ps at ss, and fall about 60 ps later than they rise, because a falling d passes through both halves of the latch. The outer comparators xc0 and xc6 are the slow ones, and at ff each of them holds one decision throughout. At the clock edge the comparators' kickback pulls the held inputs down by about 75 mV, while the ladder taps, held by their wiring capacitance to ground (22 fF on t1, 15 fF on t7), fall less. In xc0 and xc6 the strongly driven input device and the strongly driven reference device sit in opposite halves, so this common-mode difference acts as an offset of more than the 20 mV step. It is a property of the slice's design rather than of this drawing. The schematic slice also loses xc0 and xc6 at ff with only 5 fF from each tap to vss (a copy of the resolve deck at ff, run by hand with ngspice), and every tap wire of a real ladder carries more than that. The remedy has to come from the comparator or the ladder.

The planted fault ``layout_contact`` leaves out the via at the ladder's middle tap, and LVS fails on it as it should.

Rebuild
-------

.. code-block:: sh

   make layout
   signoff extract signoff/flash_slice.toml
   signoff run -j 4 signoff/flash_slice.toml
