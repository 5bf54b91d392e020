Layout
======

The layout of lesfa_amp is built from three leaf cells drawn in Magic and a
tiler that places them from the sizing. The first block laid out is
lesfa_pair_array, which holds the common-source pair M1 and M2 and the
common-gate pair M3 and M4. The rest of the stage is not drawn yet.

Leaf cells
----------

Each leaf cell is drawn by a Magic Tcl script and committed as a .mag file
that names its script. The transistor unit and the guard segment come from
cells/draw_pair_cells.tcl, and the resistor unit from cells/draw_res_unit.tcl,
which takes its width and length from the sizing.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Ports
     - Size (um)
   * - lesfa_lvt_unit
     - four fingers of nfet_01v8_lvt, L = 0.15 um and W = 3.125 um each,
       a shorted dummy finger at each end and a butted p+ tap at each end
       that ties the body to S
     - D on metal2, G and S on metal1, each running the full width
     - 4.48 x 4.70
   * - lesfa_res_unit
     - one res_high_po strip, w = 5.73 um and l = 2.0 um, with a 0.35 um
       dummy strip on each side whose ends are tied to VSS
     - A and B on metal1 over the two heads, VSS on a metal1 rail over a
       p+ tap
     - 7.87 x 7.29
   * - lesfa_guard_segment
     - a p+ tap strip of a pocket ring beside an n-well strip with an n+
       tap over deep n-well
     - TAP and WELL on metal1
     - 5.1 x 4.6

The transistor and resistor units abut at their width, and the guard
segments at 5.1 um. Shorted dummies are not written in the schematics, since
the LVS of signoff drops them on both sides.

Pocket array
------------

Each device of the pair array is split into pockets. A pocket is one isolated
p-well that holds the units of one device inside a closed p+ tap ring of
guard segments. The ring is joined on metal1 to the device's source bar, so
that each device's body is its own source. Neighbouring pockets share one
3.8 um n-well strip, and all pockets sit in one deep n-well that is tied to
VDD through the n+ taps of the strips. An outer p+ ring on VSS surrounds the
deep n-well.

The array holds two rows of four pockets in the pattern ACDB over BDCA,
where A to D are M1 to M4. Row 0 holds M1 M3 M4 M2 from the left and row 1
holds M2 M4 M3 M1, so the four devices share one centroid and each pair is
its own mirror image about the array's vertical centre line. Pocket 1 of
every device is in row 0 and pocket 2 in row 1, so pocket k of M2 is the
mirror image of pocket k of M1, and likewise for M4 and M3. A pair's units,
stubs, lane spans, vias and verticals are mirrored in the same way. The
tiler refuses an odd number of pockets, unequal pocket counts, a pair whose
devices differ in units per pocket, and any count other than two pockets
per device, since it draws one mirrored pair of rows.

The units of row 0 are flipped, so that both rows face their sources into
the channel between the rows. The drains and gates of row 0 leave through
the channel below it and those of row 1 through the channel above it.
Metal2 stubs lead from each pocket to metal3 lanes, and each lane ends at
the last via on it. The drain and gate of a device are joined across the
array by two metal4 verticals over one n-well strip. M1 takes the strip left
of the array, M3 the strip left of its row-0 pocket, and M2 and M4 the
mirrored strips. The n-well strips are the n-well halves of the facing ring
segments, 3.8 um wide, and a device's two verticals take 1.9 um of one.

The lanes of a channel overlap, so a pair's lanes cannot share a height, and
a device's stubs are longer or shorter than its partner's by the distance
between their lanes. The routes are made equal in two steps. Below row 0
and above row 1 each device takes the lane that its partner takes on the
other side, so the two routes of a pair have the same total length. The
port of the second device of the pair is then moved along its route by the
resistance of the difference in stub length, worked out from the sheet
resistances of metal2, metal3 and metal4 in the Magic technology file
(0.125, 0.047 and 0.047 ohm per square). Drain and gate ports sit on the
verticals and source ports on the source lanes near the centre line.

Instances are named so that a later check can find them. Units are
xm<device>_p<pocket>_u<unit>, as in the netlist that lesfa/netlist.tcl
writes, and ring segments are ring_m<device>_p<pocket>_<side><index>, where
side is top, bot, lft or rgt. The tiler writes the box of every pocket into
the cell as the property lesfa_pockets and the centre line as
lesfa_centre_um, which the route table and the tests read.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Layer
   * - D1, D2, D3, D4
     - drains of M1 to M4
     - metal4
   * - G1, G2, G3, G4
     - gates of M1 to M4
     - metal4
   * - S1, S2, S3, S4
     - sources and bodies of M1 to M4
     - metal3
   * - VDD
     - deep n-well and n-well strips
     - metal1
   * - VSS
     - substrate ring
     - metal1

With two pockets of three units for each device, which the plan's starting
sizing and the first cut both give, the tiler reports an array of 84.0 um by
45.8 um with a pocket pitch of 19.5 um and the centre line at x = 36.9 um.
signoff gives an area of 3,879.7 um2 and 844.4 fF of wiring capacitance
(signoff run of drc, lvs and pex on commit aff17f5).

Route table
-----------

`bin/lesfa wiring lesfa_pair_array`, which `make` runs after signoff, reads
signoff's rc extraction of the array and prints the resistance from each
port of a device to each of its pockets. The figure is the two-point
resistance between the port node and the terminals of that kind of the
pocket's real fingers joined into one node, over the wire resistors of that
net, with the other pocket left open. The fingers are placed in their pockets
by the device positions in Magic's res.ext file beside the netlist and the
pocket boxes that the tiler writes. The network is solved by node
elimination in lesfa/wiring.tcl. The command fails when the two halves of a
pair differ by more than 0.05 ohm at any pocket (design review finding 16).

.. list-table:: Resistance from port to pocket in ohm (bin/lesfa wiring after signoff's drc, lvs and pex on commit dac9e0c)
   :header-rows: 1

   * - Device
     - D, pocket 1
     - D, pocket 2
     - G, pocket 1
     - G, pocket 2
     - S, pocket 1
     - S, pocket 2
   * - M1
     - 8.398
     - 11.681
     - 71.414
     - 74.656
     - 4.400
     - 4.380
   * - M2
     - 8.398
     - 11.681
     - 71.413
     - 74.656
     - 4.388
     - 4.367
   * - M3
     - 8.778
     - 10.227
     - 71.952
     - 73.361
     - 3.789
     - 3.845
   * - M4
     - 8.778
     - 10.227
     - 71.951
     - 73.361
     - 3.776
     - 3.833

The drain and gate routes of each pair agree within 0.0003 ohm. The source
routes of M2 and M4 read 0.012 ohm less than those of M1 and M3 in both
pockets, which is the worst difference of the table. The figures run from
the port to the fingers' own diffusion and poly, so most of each lies inside
the units. By hand, the S1 lane from its port to the farther stub is 30 um of
1.6 um metal3, about 0.9 ohm, and the rest of the 4.4 ohm lies in the source
fill, the units' source strips and the diffusion contacts. The gate figure
is mostly the poly of the fingers, which are contacted at one end, and the
gate contacts.

Gate resistance
---------------

Each finger's poly is contacted at one end through the gate bar of its unit.
By hand the poly gives M1 a gate resistance of 48.2 ohm per square times
20.8 squares, divided by 3 for a line contacted at one end and by its 24
fingers, which is 13.9 ohm. Its 18 gate contacts of 152 ohm each add 8.4 ohm,
22.4 ohm in all. The route table's two pockets of G1 in parallel give
36.5 ohm. benches/studies/gate_resistance.tcl puts either figure in series
with the gates of M1 and M2 of the schematic and runs smallsig at the 15
corners. The hand figure raises the noise figure by 0.23 to 0.30 dB and the
extracted figure by 0.36 to 0.48 dB, and the worst corner, ff_85, goes from
7.70 to 8.07 dB against the 10 dB limit (run on commit dac9e0c after make).
The gain does not change. The one-end contact is therefore kept, and the gate
resistance enters the noise figure in the extracted runs.

Vias
----

Every via of the array holds at least two cuts. `make check-cuts` has Magic
write the array's GDS and counts the cuts of each via with
layout/count_cuts.py in KLayout, where a via is the set of cuts that join one
piece of the lower metal to one piece of the upper metal. On the first-cut
sizing the fewest cuts are 3 for via1, 4 for via2 and 2 for via3 (commit
45b3361). The gate lanes and stubs are 1.0 um wide so that their via2 and
via3 hold two cuts or more. tests/cuts.test checks the tiled array and plants
a via of one cut and a cut that lands on one metal only.

Guard and dummy check
---------------------

signoff compares devices and nets, so a pocket whose p+ ring has a gap, a
p-well that leaks past its n-well ring, or a unit without its end dummies
still passes its LVS. `make check-guard` runs layout/check_guard.tcl in Magic
on the pair array that `make layout` built and fails on each of these.

The check reads every layout file of the hierarchy itself, from the folders
that LESFA_CELL_PATH names, because Magic makes an empty cell of a missing
or garbled file without an error. It then
flattens the array, extracts the flat copy, and judges the geometry with
lesfa/guard.tcl.

.. list-table::
   :header-rows: 1

   * - Item
     - How it is found
     - It fails when
   * - nfet_01v8_lvt finger
     - a connected piece of the nmoslvt layer, matched to the device that
       Magic extracts in it; a finger is a dummy when its gate and both
       diffusion terminals are one net
     - the first or last finger along a diffusion strip is not a dummy
   * - pocket
     - a region free of n-well that holds fingers
     - the region reaches past the deep n-well or the layout's edge, or one
       region holds the fingers of two pockets
   * - p+ ring
     - the p+ tap around a pocket
     - a path from a finger to the n-well crosses no p+ tap

A finger is named by the unit instance that holds it,
xm<device>_p<pocket>_u<unit>, and a pocket by the device and pocket of that
name. Fingers outside such an
instance are named by their position. Every failure is printed on a line of
its own that begins with check_guard: error.

With two pockets of three units for each device the check reads 88 instances of two cells, 144
fingers in 24 diffusion strips (96 active and 48 dummies) and 8 pockets,
each with a closed p+ ring (make check-guard on commit 2c35677, and the same on the mirrored array of commit dac9e0c). These are the figures that the sizing gives by hand: 24 units of
four fingers and two dummies each, one strip per unit and two pockets for
each of M1 to M4. tests/guard.test plants a deleted ring segment, an n-well
ring opened to the outside, a unit without its left dummy and one without
its right dummy, an empty layout, a garbled layout, a missing file and a
unit whose cell has no file, and
each must fail with its own message. Cases on drawn rectangles cover one
p-well that holds two pockets, a strip that runs vertically, two pockets
whose n-well rings open at the right or the top edge of the layout, a pocket
without n-well over drawn deep n-well, a cut p+ ring that only the window's
edge shows and one that only the n-well shows, a unit on n-well without a
hole, and points on the shared edges of abutting units and fingers. The guard_cut fault of
signoff/lesfa_amp.toml shifts one ring segment in the tiler and must fail
`make check-guard`.

Known limits
------------

The source lanes that join a device's two pockets are about 0.9 ohm from
port to pocket by sheet resistance, and the route table gives 3.8 to 4.4 ohm
from the port to the fingers. That is far above the 0.2 ohm budget of an R1
path, so each pocket must take its own share of the R1 units when the
resistor arrays are placed. The part of the source figure that lies inside
the units is in series with each source in the extracted stage and not in
the schematic, so the wiring offsets of the sizing must include it. signoff's analog
LVS does not accept a schematic without devices, so the guard segment is
compared alone by `make check-segment` and in context inside the pair array.
The guard and dummy check does not yet count the units of R1 and R3 against
the sizing, since no resistor array is drawn. These limits stand in
signoff/pending.
