Flash slice layout
==================

The flash slice is drawn by ``layout/flash_slice.tcl``, a Magic batch script that places every device from the kit's own generators and wires them with paint and vias. It writes ``build/layout/flash_slice.mag`` and the generated device cells beside it. The slice is rebuilt with ``make layout`` and judged with ``signoff run signoff/flash_slice.toml``.

Floorplan
---------

The slice is one row of seven comparator tiles at a 20.4 um pitch, in threshold order from xc0 at the left to xc6 at the right. The clock tree lies below the row. Above it lie the reference bus, the ladder and the four MIM capacitors. The tile itself is 11 um wide, and the pitch is kept at 20.4 um because the capacitor row above sets the width of the slice.

Each tile holds one StrongARM comparator and its SR latch, mirror-symmetric about the tile's vertical axis. The left half holds M1, M3, M6, M8, M10 and the latch's q side (P1a, P1b, N1a, N1b), and the right half holds their partners. From the bottom up the tile contains:

- the latch NMOS inside its own p+ ring, with a 0.7 um vss strap on third metal along the ring's lower side,
- one PMOS row in an n-well with an n+ ring, the comparator's M10 and M8 next to the axis and the latch PMOS outside them, under a 0.6 um vdd strap,
- the comparator NMOS inside a second p+ ring: M6 and M7 0.4 um above the n-well, then the input row with M1 and M2 next to the axis and M3 and M4 outside them, then M5 on the axis under a 1.8 um vss strap.

The rings are left open where the tile's own wiring passes between the rows. The latch ring has no upper side and the n+ ring no lower side, apart from short stubs at the corners. The n+ ring's upper side is open for 2.3 um either side of the axis and the upper p+ ring's lower side for 2.7 um. No output or latch wire therefore crosses a tap, and only the gate contacts of M8 and M6 and the two output crossings lie between the PMOS row and M6.

The two vss straps are joined on fourth metal at every tile edge. The input row's drains sit directly above the source of M6 or M7, so xl is one first-metal strip from M1 down to M6 with a short bar to M3. The tail joins the four sources on a second-metal bar and rises on the axis to M5. M5 is one device (W = 4 um) with its gate on the axis, because two fingers would extract as two devices. Its drain and source therefore sit 0.22 um either side of the axis.

Each comparator output joins the drains of M10 and M8 on first metal and rises on second metal, 1.0 um from the axis, to the drain of M6. It reaches the gate line of its latch half on first metal just below the PMOS row. The crossings to the opposite gates run on first metal at the heights of the gate contacts of M8 (6.02 um) and M6 (7.025 um), which is the only departure from mirror symmetry inside the comparator. The latch outputs cross on third metal at 2.45 and 3.6 um, and only q leaves the tile, as ``d``. The lower crossing lies as low as the gate lines reach, and the upper one keeps the third-metal spacing to the clock's via pad on the axis.

Every internal net of the comparator (xl, xr, tail, outp, outn) and of the latch (n1, n2) stays on local interconnect, first and second metal. Only inp, inn, the two references, ckc, vdd, vss and d leave the tile. inp and inn run through every tile on third metal with the references' short third-metal stubs between them. The upper vss strap stays 2.3 um clear of inn, so that inn carries 10.3 fF to the supplies against 8.8 fF on inp (7.2 fF to vss and 1.6 fF to vdd, as the extraction splits it). With the strap 0.75 um from inn the figures were 14.4 and 9.2 fF, inp fell further than inn at every clock edge, and xc6 took 601 ps at tt. The clock rises from the tree on fourth metal along the axis, lands on the gates of M10 and M11 and continues to the gate of M5.

The ladder is one straight row of the eight ``res_high_po`` segments, all 8 um wide at a 9 um pitch, joined alternately at the top and the bottom so that refn and refp both end at the bottom. Each tap drops on fourth metal to its bus track, and each comparator takes its two references from the bus on fourth metal. The bus tracks are 0.3 um wide at a 1.2 um pitch and run only between their outermost taps. The MIM capacitors sit above the ladder at a 28 um pitch.

``doc/plots/flash_slice_layout.png`` shows the slice as drawn, from the GDS that ``signoff extract signoff/flash_slice.toml`` writes, in the kit's layer colours (``scripts/plot_layout.py``, run by ``make plots``). Boxes mark each comparator (xc0 to xc6) and its latch (xl0 to xl6), the ladder and the MIM capacitors, and the clock net ckc, traced through the metal stack from its label, is drawn in red.

.. image:: plots/flash_slice_layout.png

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
- Each output rises 0.5 um clear of the other output's gate line, and the two crossings lie 1 um apart.
- The gates of M10 and M11 are contacted at the bottom of the PMOS row, so the clock's via stack sits 1.6 um below the lower crossing. With the contacts at the top, the stack sat next to the lower crossing and the clock coupled 0.09 fF more into outn than into outp.
- A 0.6 um poly stripe is drawn 1.5 um outside the gate of M3 and of M4, the same pitch as M3 to M1. It crosses no diffusion, so it is no device and the slice keeps its 145 devices. The stripes float.
- The ladder segments share one width and one pitch.
- The clock reaches the comparators through a binary tree over eight leaf places with the eighth left out, so every comparator sees the same length of wire from the root.

We did not take these measures:

- The pairs are not interdigitated or common-centroid. That needs two fingers a device, and Magic extracts each finger as a device, which would raise the slice from 145 to 173 devices against the specification's limit of 150. Whether LVS would merge a two-finger M5 against the schematic's single device was not tried.
- The dummies stand only outside the reference devices. The gap between M1 and M2 holds the tail's contacts.
- The tap routes are not of equal length. Each tap drops straight to its bus track, and the bus tracks of t1 and t7 run almost the whole row, because xc0 and xc6 at the two ends share them. Equal lengths would add capacitance to every tap, which moves the outer thresholds further out (see Against the schematic and in the lane).

The symmetry was checked on the extracted slice (``signoff extract signoff/flash_slice.toml``) by summing the capacitors of ``build/extracted/flash_slice.spice`` per net with a short script. The seven tiles agree within 0.01 fF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Capacitance of each comparator
     - Left
     - Right
     - Difference
   * - outn, outp (total wiring)
     - 3.33 fF
     - 3.32 fF
     - 0.01 fF
   * - xl, xr (total wiring)
     - 1.32 fF
     - 1.32 fF
     - 0.00 fF
   * - ckc into outn, outp
     - 0.105 fF
     - 0.081 fF
     - 0.024 fF
   * - q, qb (total wiring)
     - 3.26 fF
     - 3.31 fF
     - 0.05 fF
   * - n1, n2 (total wiring)
     - 0.60 fF
     - 0.60 fF
     - 0.00 fF

The clock still favours outn, through the lower crossing. The tail carries 4.13 fF.

Results
-------

These figures come from the extracted layout, by ``signoff run -j 4 signoff/flash_slice.toml``. The resolve times are those of the slice-alone bench, each comparator stepped 20 mV beyond its own threshold with 10 fF on its output.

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
     - 10,136
     -
   * - ``flash_slice.wiring_fF``
     - 645
     -
   * - ``comparator_resolve`` at tt
     - 416 ps (xc0, d0 falling)
     - 600 ps
   * - ``comparator_resolve`` at ss
     - 549 ps (xc6, d6 falling)
     - 600 ps
   * - ``comparator_resolve`` at ff
     - 312 ps (xc2, d2 falling)
     - 600 ps

Each comparator's rise and fall times, in ps, are:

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
     - 381, 416
     - 382, 414
     - 379, 415
     - 384, 408
     - 383, 411
     - 382, 414
     - 388, 410
   * - ss
     - 486, 548
     - 484, 546
     - 483, 545
     - 481, 546
     - 482, 546
     - 483, 548
     - 485, 549
   * - ff
     - 299, 307
     - 301, 305
     - 294, 312
     - 300, 304
     - 297, 308
     - 298, 308
     - 299, 308

The seven comparators lie within 9 ps of each other at every corner. d falls about 30 ps later than it rises at tt and 60 ps later at ss, because a falling d passes through both halves of the latch. The schematic slice resolves in 419 ps at ss (``signoff sim signoff/flash_slice.toml resolve --corner ss --schematic``), so the wiring still costs 130 ps there. It sits mostly on the comparator outputs and on q and qb, about 3.3 fF on each. In a copy of the previous drawing's extracted ss deck, run by hand with ngspice, halving every wiring capacitor of outp and outn gained 47 ps and halving those of q, qb, n1 and n2 gained 50 ps, against 3 ps for the tail, xl and xr.

The planted fault ``layout_contact`` leaves out the via at the ladder's middle tap, and LVS fails on it as it should.

Against the schematic and in the lane
-------------------------------------

The extracted slice replaces the schematic in every bench that places a slice, in all four slices of the lane and in the model's block measurements, so every slice figure in the README comes from it. The schematic figures below are of the schematic without its former estimated wire loads (``signoff sim ... --schematic`` at commit b50fad6), except where a CI run with the loads is named. The extracted figures are from the CI run at b50fad6 unless a ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Resolve, slice alone, schematic
     - 326 ps
     - 419 ps
     - 259 ps
   * - Resolve, slice alone, extracted
     - 416 ps
     - 549 ps
     - 312 ps
   * - Resolve behind the track-and-hold, schematic with wire loads (CI at a13c85f)
     - 345 ps
     - 456 ps
     - 271 ps
   * - Resolve behind the track-and-hold, extracted
     - 426 ps
     - 585 ps
     - 316 ps
   * - Threshold error without mismatch behind the track-and-hold, schematic
     - 8.75 mV
     - 16.25 mV
     - 8.75 mV
   * - Threshold error without mismatch behind the track-and-hold, extracted (``signoff sim signoff/figrix.toml thresholds --samples 0``)
     - 8.75 mV
     - 8.75 mV
     - 18.75 mV
   * - Threshold error over 30 mismatch samples at ss
     -
     - 38.75 mV (schematic with wire loads, CI at a13c85f), 38.75 mV (extracted)
     -
   * - Eye at the CTLE output over the lane's compared bits, schematic with wire loads (CI at a13c85f)
     - 250 mV
     - 168 mV
     - 143 mV
   * - Eye at the CTLE output over the lane's compared bits, extracted
     - 243 mV
     - 193 mV
     - 111 mV
   * - Lane bench CPU time, extracted (transistor lane alone)
     - 478 s (372 s)
     - 448 s (339 s)
     - 511 s (386 s)

The layout costs 90 to 130 ps of resolve time, mostly through the 3.3 fF of wiring on each comparator output and each latch node. It leaves 15 ps of margin behind the track-and-hold at ss, where the held input keeps the comparators' kickback. The outer thresholds move outwards by 7.5 to 17.5 mV against the schematic (-318.75 and +318.75 mV against -308.75 and +308.75 mV at ff, -291.25 and +301.25 mV against -283.75 and +283.75 mV at ss), which we take to be the kickback on the held inputs, as in Design failures, Flash slice layout. At ss this brings the systematic error down, and at ff it raises it to 18.75 mV. The lane is error-free over its 127 compared bits at every corner on the extracted slice. At ff the eye over the compared bits is 111 mV against 143 mV in the schematic's CI run, at interpolator code 12 where that run had 14. We did not separate the effect of the code from that of the slice's load, and the model follows the transistors within 5.4 %.

The mismatch samples are drawn device by device in netlist order, so a new drawing, whose extraction lists the devices in another order, draws a different set. On the drawing before the last wiring cut the 30 samples at ss gave 56.25 mV in one sample (comparator 5 of sample 12, 16.25 to 56.25 mV over the 30, ``signoff sim signoff/figrix.toml thresholds --corner ss --samples 30``), and a sweep of that comparator's input up and down in ngspice showed a threshold of 255 mV with 5 mV of hysteresis, so the offset was real. The spread over the 210 comparators was 14.0 mV rms there and 11.8 mV rms in the schematic's last 30-sample sign-off run, against the architecture's design target of 10 mV. A limit of 43 mV is therefore about 3 sigma, and a 30-sample run can land outside it on another drawing. The input and reference pairs (W = 2 um, L = 0.6 um) set most of the offset.

Rebuild
-------

.. code-block:: sh

   make layout
   signoff extract signoff/flash_slice.toml
   signoff run -j 4 signoff/flash_slice.toml
