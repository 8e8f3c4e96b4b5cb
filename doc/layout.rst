Layout of korrmac_core
======================

korrmac_core (the OTA with its bias and its 4.0 pF load, the auto-zero
switch and its 1.0 pF storage capacitor Caz) is drawn by
``layout/korrmac_core.py`` in gdstk. The transistors and the MIM unit are the
kit's own Magic generator cells, one cell for each size in the ``DEVICES``
table at the top of the script. The script writes ``build/layout/devices.tcl``,
runs Magic on it to generate and write those cells, reads them back and
places and wires them with straight rectangles and vias. The result is
``build/layout/korrmac_core.gds``, 114.6 um by 128.0 um.

.. image:: ../layout/korrmac_core.png
   :width: 70%

Floorplan
---------

Most transistors sit in three regions stacked from the bottom: the nmos
devices in a p+ ring on vss, the pmos devices in an n+ ring on vdd inside
one n-well, and the input pair in an n-well of its own whose n+ ring is on
``common``. A tap strip of the ring's kind runs between every two rows of a
region, so that no diffusion lies more than 15 um from a tap. The load
capacitor is a 4 by 10 array of the 100 fF unit on the left, with a routing
channel between it and the rings. Caz is one more column of ten units on the
same grid, left of the load.

The OTA's auxiliary pair and the auto-zero switches are placed above the load
and Caz, left of the channel, in a fourth p+ ring on vss. Its lower row holds
the switches at its left end, a few um from the top of Caz's strap. Its upper
row is the auxiliary pair in a common centroid of its own, with xauxtail at
its right end.

.. list-table:: Rows, from the bottom, left to right
   :header-rows: 1

   * - region
     - row
     - order
   * - nmos
     - bias
     - xvbncdiode, xpullvbp, xirefdiode, xpullvbpc
   * - nmos
     - sinks
     - L R R U L L R (U is xsinkunit), one centroid for all three
   * - nmos
     - cascodes
     - L R P P R L (P is xcascnrep)
   * - pmos
     - cascodes
     - L R R L
   * - pmos
     - mirror
     - xcascptop, P, L R R L, P (P is xcascprep)
   * - pmos
     - tail
     - xfeedvbnc, T T, xtailunit, T T, xfeedvbn
   * - pair
     - lower
     - D A B B A D
   * - pair
     - upper, mirrored
     - D B A A B D
   * - aux
     - switches
     - xnazt, xnazd, xnaz
   * - aux
     - auxiliary pair
     - D R S S R D, xauxtail

A is xinp, B is xinn and D a dummy, whose gate, drain, source and well are
all on ``common``. In the auxiliary pair, R is xauxr, S is xauxs and D a
dummy with every terminal on vss, the net of its body. Every transistor has
its gate contacts on one side only.

The auxiliary pair is drawn as single fingers of 8 um whose source and drain
contacts cover only the middle 1.7 um of the finger. A contact stripe couples
to the gate beside it by about 60 aF per um of its length, and full-length
stripes would put about 1 fF from ``azs`` on each of ``mirror_right`` and
``aux_common``. The short contacts add about 0.2 kOhm of source resistance,
under 1 % of the pair's gm, and R and S carry the same contacts. The dummies
keep full-length contacts, which reach their vss track. xnaz and xnazt have a
single diffusion contact on each side and take their source and drain vias at
opposite ends of the finger, so that the met1 of the two sides overlaps by
0.1 um only. This adds about 0.25 kOhm to a switch of up to 10 kOhm.

Wiring
------

Each row carries horizontal met2 tracks over its devices, one for each
source and drain net, and one track for each gate net above the devices
(below them in a mirrored row). The met1 stripes of the generator take a via
to the track of their net, and the gate contacts are joined by a met1 bar
with a riser to the gate track. Tracks run left to vertical met3 trunks in
the channel, one trunk a net. Source tracks of the ring's own net also take
a via where they cross the ring. The load's top plates are joined by met4
straps and a bus at the top of the array to the ``out`` trunk, and its bottom
plates by straps and a bus at the bottom to the ``vss`` trunk.

The switches have fingers of 1 um, which hold two tracks at most, so their row
has tracks 0.5 um apart and each switch is placed where its two tracks land on
its own stripes. The ``azs`` trunk lands on Caz's top-plate strap, which is
extended above the ``out`` bus because met3 must keep 1.2 um from a MIM's
bottom plate, and rises past the switch row to the gate track of S. The
``vcm`` trunk runs beside it on the outer side. In the switch row the ``vcm``
track is drawn over the whole length of the ``azs`` track, so that the gate
tracks above see ``vcm`` rather than ``azs``. ``az_in`` and the three gate
nets of the switches leave to the right, away from ``azs``, and end on short
met3 port stubs inside the ring.

The auxiliary pair's row also has tracks 0.5 um apart. Every device is
centred on the ``aux_common`` track, with ``mirror_left`` one pitch below and
``mirror_right`` one pitch above, and a free slot lies between
``mirror_right`` and ``vss``. The tracks of ``mirror_left``, ``mirror_right``,
``vbn`` and ``vss`` run right beyond the ring, rise to met4 and cross the
channel to the trunk of their net, clear of the rings' met2 tracks. The free
slot keeps these met4 lines 1 um apart. The bottom plates of Caz join the
``vss`` bus, which runs under its column too.

Storage node
------------

``azs`` must hold its stored level while ``out`` (joined to ``az_in``
outside the cell) swings during a frame, so its wiring capacitance to the
swinging nets and to the OTA's internal nodes has an upper bound. The values
below add every capacitor between the two nets in
``build/extracted/korrmac_core.spice``.

.. list-table:: Wiring capacitance of ``azs``, fF
   :header-rows: 1

   * - net
     - bound
     - extracted
   * - az_in
     - 0.1
     - 0.069
   * - out
     - 0.1
     - 0.019
   * - mirror_left
     - 0.3
     - 0.078
   * - mirror_right
     - 0.3
     - 0.201
   * - aux_common
     - 0.3
     - 0.217
   * - az_n, az_p, az_tie
     - none
     - 0.042, 0.086, 0.071
   * - vcm
     - none
     - 3.63
   * - vss
     - none
     - 58.9

``vss`` and ``vcm`` are quiet nodes, and ``azs`` may run beside or over them
freely. Against the 1.07 pF of Caz and its wiring, the 0.09 fF to ``az_in``
and ``out`` lets ``azs`` follow ``out`` by about 1e-4 V/V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - vdd
     - met1
     - top of the pmos ring
   * - vss
     - met1
     - top of the nmos ring
   * - iref, inp, inn, out
     - met3
     - top of the net's trunk
   * - azs, vcm
     - met3
     - top of the net's trunk over Caz
   * - az_in, az_n, az_p, az_tie
     - met3
     - stub right of the switches, inside the aux ring

Sizes
-----

A size change is one line of ``DEVICES`` (kit device, total width of one
schematic instance, length, fingers) or ``LOAD_UNITS``, and the rows, rings
and array follow. ``CONTACTS`` holds the generator's contact options of the
devices whose contacts are shortened. The finger width w/nf must lie on the
5 nm grid. Extraction merges parallel fingers and instances, so the finger
count is free as long as each net gets the schematic's total width. The
script stops with a message if a net no longer fits over a device of its row.

Checks
------

``make layout`` builds the GDS, and ``make layout-png`` redraws the picture
with ``layout/plot_core.py``. ``signoff run signoff/korrmac_core.toml`` runs
DRC (the kit's KLayout deck and Magic's full rules), LVS in netgen,
capacitance extraction and the ``ota_ac`` deck on the extracted netlist.
``signoff extract signoff/korrmac_core.toml korrmac_core`` runs the match
alone and writes ``build/extracted/korrmac_core.spice``.

.. list-table:: ``signoff run signoff/korrmac_core.toml`` in the CI run named in the README, extracted netlist
   :header-rows: 1

   * - item
     - tt_027C_1v80
     - ss_n40C_1v62
     - ss_125C_1v62
     - ff_125C_1v98
   * - OTA dc gain, dB (at least 66)
     - 74.18
     - 74.76
     - 73.02
     - 72.77

The same run gives no DRC violation in either deck, an LVS match (netgen:
"Circuits match uniquely", 42 devices after parallel devices are merged, 25
nets), ``korrmac_core.area_um2`` = 14676 and ``korrmac_core.wiring_fF`` = 1182.

The extracted wiring is larger than the estimate that the schematic carried
before the core was drawn. The sums below add every capacitor of the net in
``build/extracted/korrmac_core.spice`` of the first drawn core (commit fa44d34,
with the earlier pfet_01v8_lvt mirror and the same 40-unit load), to any other
net, while the estimate was one capacitor to vss. They were not summed again
for the present mirror, whose devices have the same widths.

.. list-table:: Wiring capacitance per net, fF
   :header-rows: 1

   * - net
     - extracted
     - former estimate
   * - out
     - 270
     - 20
   * - common
     - 179
     - 15
   * - fold_left, fold_right
     - 71, 71
     - 10, 10
   * - diode
     - 63
     - 10
   * - mirror_left, mirror_right
     - 40, 36
     - 5, 5
   * - inp, inn
     - 27, 26
     - 10, 10
   * - vbp, vbpc, vbnc, vbn
     - 53, 102, 64, 71
     - 20 each

Most of ``out`` is the fringe between the two plates at the edge of each
unit. Magic extracts 4.76 fF of it from a bare generated unit, which is
190 fF for the 40-unit load, and the kit's model of cap_mim_m3_1, which has an
area term only, leaves it out. Every unit of the weight array will carry the
same fringe, so its ratios keep. Most of ``common`` is the pair's own well.
