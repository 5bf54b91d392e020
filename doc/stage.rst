The stage
=========

lesfa_amp is the feedforward stage of Lim and Long, "A Feedforward
Compensated High-Linearity Amplifier", section II, at schematic level. The
netlist writer, ``bin/lesfa netlist amp``, builds it from
designs/lesfa_amp/sizing.tcl into build/lesfa_amp.spice, and ``make netlist``
runs it. The cell holds kit devices only. The stage has no layout yet, so
every figure below is judged on the schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - differential input, DC-blocked by the bench, common mode set by the
       cell near 0.25 V
   * - OUTP, OUTN
     - output
     - cascode outputs, each tied to VDD inside the cell through RCM
   * - IBIAS
     - input
     - 50 uA reference current into the cell
   * - VDD
     - supply
     - 1.5 V nominal, 1.35 V low
   * - VSS
     - ground
     - substrate and ground

Signal path
-----------

M1 takes INP at its gate and M4 takes INN at its source through R3, so both
drive summing node A with the same sign. M2 and M3 drive node B in the same
way. M5 and M6 are the cascodes from A and B to OUTN and OUTP, so that
OUTP - OUTN is in phase with INP - INN. The common-source gates are coupled
from the inputs through MIM capacitors CC and biased from VB_CS through
xhigh_po resistors RB. Every nfet_01v8_lvt of the stage and of its replicas
has its body tied to its source, as it will in its own p-well over deep
n-well.

.. list-table:: Signal devices of the searched sizing
   :header-rows: 1

   * - Device
     - Kit device
     - Size
     - Current
   * - M1 to M4
     - nfet_01v8_lvt
     - 24 fingers of 3.125 um at L = 0.15 um, 75 um
     - ICS of 0.30 mA in M1 and M2, ICG of 0.75 mA in M3 and M4
   * - M5, M6
     - nfet_01v8_lvt
     - 48 fingers, 150 um
     - ICS + ICG
   * - R1, R2
     - res_high_po, w = 5.73 um, l = 2.0 um
     - 29 units in parallel
     -
   * - R3, R4
     - res_high_po
     - 9 units in parallel
     -
   * - RCM
     - res_high_po
     - 4 units in series from each output to VDD
     -
   * - MB3, MB4
     - nfet_01v8_lvt
     - 24 units of 4.17 um at L = 0.5 um, 100 um
     - ICG
   * - CC
     - cap_mim_m3_1
     - 4 units of 25 um by 25 um, 5.08 pF by the kit's area and edge figures
     -
   * - RB
     - res_xhigh_po, w = 0.35 um
     - l = 44 um, about 300 kohm
     -

RB x CC is 1.52 us at the typical corner by the kit's sheet, head and area
figures (test stage-coupling-time), over the 1.4 us of the plan. The
-3 dB frequency of the kit's models gives 1.64 us at tt_27, 2.12 us at
ss_m40 and 1.23 us at ff_85. It is the slowest settling of every two-tone
deck, and the decks settle for 7 us against it. A shorter RB settles sooner
but lowers the IIP3 at 100 MHz, so the stage keeps 44 um (section Coupling
time constant).

Each group of equal fingers or units is written as one kit device with m and
mult both set to the count. The kit divides its mismatch by the square root
of mult, so the group draws the spread of that many fingers, and one
instance simulates about twelve times faster than the fingers one by one.
In two runs made while the writer was written, before commit 4e085f3,
twotone100 at tt_27 took 290 s with every finger written out and 24 s
grouped, with the same IIP3 to 1 udB. LVS merges parallel devices before it
compares sizes, so the grouped schematic matches a layout of separate units.

Bias generator
--------------

The generator makes VB_CG, VC, VB_CS and the sinks' gate NS from IBIAS. It
has no loop that can rest at zero current, so it needs no start-up circuit.

IBIAS flows into a reference MREF, an nfet_01v8 of 6.67 um at L = 0.5 um,
under a wide lvt diode MC0 of 48 fingers. An exact copy of that stack, MNP
under MCP, pulls IBIAS out of the PMOS diode MP0 of 24 fingers of
pfet_01v8_lvt at W = 8 um and L = 4 um. Every further branch is a number of
the same PMOS fingers, each carrying IBIAS / 24, and none of them feeds back
into the reference.

Each replica is one or two fingers of the device it copies, run at that
device's current density. Each replica's drain is held by a cascode replica
on VC, so that it stands near the summing node as the drain of the device it
copies does. At L = 0.15 um the drain current moves strongly with Vds, and
the design review found that a plain diode replica gives M1 only 80 to 89%
of its ratio. The common-source replica's cascode has twice the fingers of
the replica under it, because it stands at a lower Vds than M5 and would
otherwise need a larger Vgs. The common-gate replica's cascode has twice its
replica's fingers times 2 ICG / (ICS + ICG), rounded, since it carries ICG's
share while M5 carries ICS + ICG. At the searched ICS of 0.30 mA that gives
3 fingers. With 2 fingers M3R kept 49.1 mV over Vdsat at ff 85 C, under the
50 mV budget, in the signoff run of the searched sizing made before the
change, and the rule that the common-source cascode would take by the same
argument, 2 fingers, left M1 3.9% over its ratio at tt 27 C against 0.4%
under it with 4 (smallsig at the 15 corners on the working tree after commit
ef25963, test stage-cascode-replica).

.. list-table:: Branches of the bias generator
   :header-rows: 1

   * - Branch
     - Devices
     - Current
     - Sets
   * - reference
     - MC0 over MREF
     - IBIAS, 50 uA
     - the PMOS leg's gate
   * - PMOS reference leg
     - MCP over MNP, MP0
     - IBIAS
     - the PMOS gate PG
   * - common-gate bias
     - 15 PMOS fingers, cascode replica of 3 fingers, M3 replica of 1
       finger, level resistor to VSS
     - 31.25 uA
     - VB_CG, from a level of 0.255 V under the M3 replica
   * - sinks' reference
     - 15 PMOS fingers, M3 replica of 1 finger on VB_CG over one sink unit
     - 31.25 uA
     - NS, with the reference's drain at the input common mode
   * - cascode gate
     - 11 PMOS fingers, M5 replica of 1 finger as a diode, level resistor to
       VSS
     - 22.9 uA
     - VC, from a level of 0.45 V under the M5 replica
   * - common-source bias
     - 14 PMOS fingers, cascode replica of 4 fingers, M1 replica of 2 fingers
       over 2 units of R1, shift resistor and sink
     - 29.2 uA
     - VB_CS

The sinks copy a reference of their own, one sink unit whose drain an M3
replica on VB_CG holds at the input common mode, so that they copy it at their
own Vds. An earlier generator took the sinks' gate from the IBIAS stack, whose
drain stood away from the sinks' drains at the hot corners, and left ICG 5.2%
under its ratio at ff 85 C in the signoff run of commit a12f011.

The input common mode and the summing node follow the two level resistors,
res_high_po at w = 0.69 um, whose lengths the writer sets at the kit's
typical sheet and head resistance. The input level is set 15 mV over the
sizing's input_cm_v, since the level resistor falls by 12% at the fast
corners while the first cut holds the sinks' headroom at input_cm_v itself.
The summing-node level is set 40 mV under summing_node_v, since the
diode-connected M5 replica stands at a lower Vds than M5 and needs a larger
Vgs. The levels move with the resistor corner, which pairs high resistance
with slow transistors. The common-source replica's cascode drain is lifted by
an xhigh_po resistor, 68 kohm by the kit's sheet figure, that a sink of
about IBIAS / 12 draws on, so that the cascode replica stays saturated at the fast corners, where VB_CS is
lowest. Its PMOS leg has two fingers more to feed that sink. The M1 replica's
degeneration is the number of R1 units nearest R1 x 12, 2 units against 2.4.
The generator draws 0.21 mA with IBIAS at the searched sizing (test stage-branches). The first
cut's targets bound it by six branches of IBIAS, 0.3 mA.

lesfa_amp_cs
------------

``bin/lesfa netlist amp_cs`` writes lesfa_amp_cs, the same stage whose M3 and
M4 deliver their current to VDD instead of the summing nodes. The common-gate
path then no longer reaches the outputs, while the input match, the sinks and
the bias stay as in the stage, so that the common-source devices see the same
drive. The cascodes carry ICS alone. The csonly bench compares the two.

Benches
-------

The benches are plain ngspice decks in benches/lesfa_amp that signoff runs at
the corners of the limits file. Each feeds the stage from {vdd}, includes the
test conditions of benches/lesfa_amp/conditions.spice and prints its figures
as "name = number".

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - Figures
   * - smallsig
     - .op, .ac from 10 to 250 MHz, .noise at 100 MHz, .ac of a common-mode
       current into the outputs at 1 MHz
     - idd_ma, gain_db, nf_db, s11_db, output_cm_ohm, and from the operating
       point of build/lesfa_amp_operating.spice the input common mode,
       VDD - VC, Vds - Vdsat of every device and each signal current's ratio
       to IBIAS
   * - twotone100, twotone250, twotone10
     - transient of two tones of -25 dBm each, fourier at the tone spacing
     - iip3_dbm, the worse of iip3_lower_dbm and iip3_upper_dbm, with each
       product's raw magnitude and phase
   * - mc100
     - twotone100
     - iip3_dbm and iip3_ok, 1 where the IIP3 reaches iip3_floor_dbm
   * - csonly
     - twotone100 on lesfa_amp and lesfa_amp_cs in one transient
     - iip3_gain_db, the IIP3 of the stage over that of lesfa_amp_cs

Each input is driven from an ideal differential source through 50 ohm and a
1 uF DC block, and the outputs are fed from VDD through 1 H and loaded with
1 kohm. The available power per tone of the 2 x 50 ohm source sets the tone
amplitude, sqrt(800 P) open-circuit across the pair, 25.15 mV per side at
-25 dBm. The two-tone decks run gear at reltol = 1e-6 for 7 us of settling
and two periods of the tone spacing. The step is 50 ps at 100 MHz, 20 ps at
250 MHz and 500 ps at 10 MHz, 200 steps a period of the tone. The csonly
deck takes 25 ps, because its hand check on filtered cubics reads 0.003 dB
off at 50 ps against a tolerance of 0.001 dB. The 7 us are 3.3 times the
2.12 us of RB x CC at ss_m40. At the search's start point they keep the
settling figure of twotone100, twotone250 and twotone10 30 dB under the
least product, which 4 us did not for twotone100 (sections Numerical floor
and Coupling time constant).
A looser reltol of 1e-5 raised the floor to 11 dB under the least product.
The fourier command runs on a grid of 65,536 points and 300 harmonics of the tone spacing. The decks read only the rows of
raw magnitude and phase of the fourier vector, and take each product's phase
against 2 phi1 - phi2 of the fundamentals, which does not depend on where the
fourier window starts.

The source resistors are noiseless, and smallsig adds the noise of a 100 ohm
source at 290 K to the input-referred noise by hand, so that the noise figure
stands against 290 K at every corner. ngspice gives a resistor with an
instance temperature the noise of that temperature plus 27 K, whatever the
circuit's temperature. In runs of a deck of two resistors, made while the
bench was written, an instance temperature of 16.85 C gave the noise of
317 K, and the attenuator's hand check read 0.39 dB high with it.

``bin/lesfa budgets``, which ``make`` runs after signoff, reads smallsig's
log at every corner and fails where a device keeps less than headroom_mv
over Vdsat or a signal current stands farther than mirror_error_pct from its
ratio to IBIAS, both of designs/lesfa_amp/targets.tcl.

The operating point include is generated with the netlist, because it names
the devices of the stage. The kit device of a group reports the current of
all its fingers, so the ratio of a signal current to IBIAS is its drain
current over 50 uA.

Hand checks
-----------

Each kind of figure is checked once against a hand calculation by running the
bench itself with a stand-in of lesfa_amp from tests/cases in place of the
stage (tests/benches.test).

.. list-table::
   :header-rows: 1

   * - Figure
     - Stand-in
     - Hand value
     - Tolerance
   * - gain_db
     - 100 ohm from each input to its output and 1 kohm across the outputs
     - 20 log10(500 / 700) = -2.92 dB with the bench's load
     - 0.02 dB
   * - gain_db at 100 MHz
     - the same divider with 3.2 pF across the outputs
     - abs(Z / (200 + Z)), Z of 500 ohm beside 3.2 pF at 100 MHz
     - 0.02 dB
   * - s11_db
     - 200 ohm across the inputs
     - 20 log10(1/3) = -9.54 dB
     - 0.02 dB
   * - s11_db over the band
     - 100 ohm and 100 nH in series across the inputs
     - -4.18 dB, at the band's upper edge of 250 MHz
     - 0.02 dB
   * - nf_db
     - a 6.02 dB T attenuator on each side, read at its open output
     - 6.02 dB at 16.85 C, and 1 + 3 T / 290 K at 85 C
     - 0.02 dB
   * - idd_ma
     - 1 kohm across the supply
     - 1.5 mA and IBIAS, 1.55 mA
     - 0.1 uA
   * - iip3_dbm
     - i = a1 v + a3 v^3, a1 = 10 mS, a3 = -21.1 mA/V3, matched inputs
     - A^2 / 200 ohm with A = sqrt(4 a1 / 3 |a3|), +5.00 dBm, and a
       fundamental of a1 x 25.1 mV x 1 kohm from the drive that the limits
       file defines
     - 0.1 dB and 1%
   * - im3_lower_deg, im3_upper_deg
     - the same cubic, and one with a3 = +21.1 mA/V3
     - 180 degrees for the compressive cubic and 0 for the expansive one
     - 2 degrees
   * - im3_lower_deg, im3_upper_deg with unequal tone phases
     - the compressive cubic behind a matched line of 20 ns, which turns the
       two fundamentals 7.2 degrees apart
     - 180 degrees against 2 phi1 - phi2 for the lower product and against
       2 phi2 - phi1 for the upper one, where the other reference would read
       21.6 degrees off
     - 2 degrees
   * - output_cm_ohm
     - 1 kohm from each output to VDD, and 1 kohm and 3 kohm in a second
       stand-in
     - 500 ohm, and 800 ohm from the node equations with equal currents
       into both outputs
     - 0.1 ohm
   * - iip3_cs_dbm, iip3_gain_db of csonly
     - the filtered cubics below as lesfa_amp, and the same with a3 doubled
       as lesfa_amp_cs
     - 10 log10(2 (a1 + 9/4 a3 A^2) / (a1 + 9/2 a3 A^2)) = 3.02 dB, taken
       at the worse product of lesfa_amp_cs in both stand-ins
     - 0.001 dB
   * - iip3_ok of mc100
     - the cubic, with the floor set 0.1 dB over and under its intercept
     - 0 and 1
     - exact

Two more stand-ins put a pole or a zero near 100 MHz at the outputs, so that
the lower product is the worse in one and the upper in the other. The test
holds iip3_dbm to the worse in both, and holds the gap between the lower and
upper IIP3 within 0.001 dB of the ratio of the outputs' admittance at each
product and its tone. A patch in tests/faults makes the decks take each
product over the bin at the tone spacing, as the normalised column of the
fourier table does, since the vector holds no normalised row. Test
bench-fourier-normalised holds the cubic's IIP3 more than 1 dB off on the
patched copy. A patch that no longer applies to the decks stops that test
with an error that names the patch, and bench-fourier-patch-applies fails
with it, so that an edit of the patched lines is not mistaken for a caught
fault.

The mismatch bench runs one sample on a stand-in, since the stand-in holds
no device to vary. tests/results.test runs doc/results.tcl on fixed run
folders in tests/cases, generated by tests/cases/write_results_runs.tcl, and
checks each column of its tables and the least of the mismatch samples in
both orders.

Numerical floor
---------------

``bin/lesfa floor`` runs a two-tone deck on the stage at tt_27 and ss_m40,
once as committed, once at a tenth of the deck's reltol with the step halved
and once with the settling time doubled. The deck is twotone100 unless
``-deck`` names another. The floor is the larger change of the two products
between the first two runs, taken as phasors, over the least product, and
the settling is the same figure between the first and the third. Both must
lie 30 dB under the least product.

``make floor`` runs ``bin/lesfa floor -record
designs/lesfa_amp/floor_stage.json`` on the signed-off stage,
build/lesfa_amp.spice. With ``-record``, the command writes its rows to the
named JSON file with the command itself and a digest of its inputs: the
netlist, the deck with every file it includes and the model files of both
corners. The record is committed, and the test bench-floor-stage judges its
rows instead of running the six decks. The test fails when the record is
missing or garbled, when it lacks a corner, or when its digest differs from
that of the present inputs, in which case the message names the command to
run again.

``bin/lesfa floor -centre lesfa_amp`` writes the stage at the search's start
point, the ICS of the first cut's grid nearest the crossing of its scan and
the first cut's R1 count, into build/floor/centre/lesfa_amp.spice, runs the
floor of twotone100 on it and records the rows in
designs/lesfa_amp/floor.json. The worse of the four figures, F dB under the
least product, gives the decks' error of -10 log10(1 - 10^(F/20)) dB of
IIP3, which the search takes as its tie error.

tests/floor.test runs the floor on two stand-in decks, one whose products
move with the settling time and one whose products move with the step, so
that the two figures cannot trade places. It checks on the deck text that
the fine run halves the step at a tenth of the deck's reltol, for decks at
1e-6, 1e-5 and 2.5e-6, and changes nothing else, and that a deck with no
reltol, two of them or a garbled one fails. It also runs ``bin/lesfa floor``
on three stand-ins of the stage, with the worse figure just over the limit
at the first corner, just over it at the second, and just under it at both,
and with ``-deck`` on two stand-in decks and on a deck that does not exist.
The stand-ins of the stage are tuned to twotone100's 50 ps and 7 us. At
those settings the deck's own floor on a cubic stands only 60 dB under the
product and moves their figures by up to 0.3 dB, so each stand-in counts it
in and must be tuned again when the deck's step or settling time changes.

The table is taken at the search's start point, ICS = 0.35 mA and 35 units
of R1, with the deck settings of section Benches and RB of 44 um. The rows
of twotone100 are those of the committed designs/lesfa_amp/floor.json,
written by ``bin/lesfa floor -centre lesfa_amp`` on the inputs of commit
0f5c418. The others come from ``bin/lesfa floor -deck
benches/lesfa_amp/twotone250.sp -netlist build/floor/centre/lesfa_amp.spice
-out build/floor/centre250`` and the same for twotone10, run on the working
tree after commit ef25963 before the common-gate replica's cascode took its
third finger (section Bias generator).

.. list-table:: Floor and settling at the search's start point
   :header-rows: 1

   * - Deck
     - Corner
     - Least product (uV)
     - Floor change (uV)
     - Floor under the least product
     - Settling change (uV)
     - Settling under the least product
   * - twotone100
     - tt_27
     - 20.588
     - 0.0293
     - 56.9 dB
     - 0.2193
     - 39.4 dB
   * - twotone100
     - ss_m40
     - 35.878
     - 0.0418
     - 58.7 dB
     - 0.6540
     - 34.7 dB
   * - twotone250
     - tt_27
     - 10.682
     - 0.0218
     - 53.8 dB
     - 0.2106
     - 33.9 dB
   * - twotone250
     - ss_m40
     - 22.744
     - 0.0269
     - 58.5 dB
     - 0.6443
     - 30.8 dB
   * - twotone10
     - tt_27
     - 149.190
     - 0.0933
     - 64.1 dB
     - 0.5387
     - 48.8 dB
   * - twotone10
     - ss_m40
     - 233.452
     - 0.1330
     - 64.9 dB
     - 0.7770
     - 49.6 dB

Every figure lies more than 30 dB under the least product, and the decks'
error from twotone100 is 0.081 dB of IIP3. The settling is the larger figure
of every deck. The tightest is twotone250's settling at ss_m40, 0.8 dB
inside the limit. Its settling changes stand within 0.01 uV of twotone100's
at both corners, so the change follows the settling time and RB x CC rather
than the tone frequency, and twotone250 reads worse in dB because its
products are smaller. The figure reads worse in the same way wherever the
products fall, as near a null.

At the searched sizing, ICS = 0.30 mA and 29 units, ``bin/lesfa floor`` with
the default deck and with ``-deck`` twotone250 and twotone10 on the netlist
of commit 0f5c418 gave the figures below. Every one lies more than 30 dB
under the least product, the tightest being twotone250's settling at
ss_m40, 6.7 dB inside the limit.

.. list-table:: Floor and settling at the searched sizing
   :header-rows: 1

   * - Deck
     - Corner
     - Least product (uV)
     - Floor change (uV)
     - Floor under the least product
     - Settling change (uV)
     - Settling under the least product
   * - twotone100
     - tt_27
     - 24.263
     - 0.0277
     - 58.9 dB
     - 0.2078
     - 41.3 dB
   * - twotone100
     - ss_m40
     - 49.090
     - 0.0417
     - 61.4 dB
     - 0.6199
     - 37.9 dB
   * - twotone250
     - tt_27
     - 17.737
     - 0.0185
     - 59.7 dB
     - 0.2000
     - 38.9 dB
   * - twotone250
     - ss_m40
     - 41.769
     - 0.0279
     - 63.5 dB
     - 0.6109
     - 36.7 dB
   * - twotone10
     - tt_27
     - 150.681
     - 0.0836
     - 65.1 dB
     - 0.5894
     - 48.2 dB
   * - twotone10
     - ss_m40
     - 242.139
     - 0.1212
     - 66.0 dB
     - 0.8033
     - 49.6 dB

Coupling time constant
----------------------

``tclsh benches/studies/coupling.tcl`` runs the stage at the search's start
point, ICS = 0.35 mA with ICG unchanged and 35 units of R1, with four
lengths of RB and the committed CC, written through the netlist writer's
coupling option. RB is the lever because CC also divides the signal at the
gate against Cgs, so a smaller CC would lower the drive of the
common-source path and a larger one costs area. RB x CC is taken from the
-3 dB frequency of a deck that holds the stage's own CC and RB cards.
twotone10 runs with 7 us of settling and steps of 200 ps, twotone100 at
tt_27 with 6 us of settling, and the floor of twotone100 with 1 us of
settling, steps of 20 ps and reltol = 1e-6. The study made 82 runs in
777 s on eight cores, on commit ef25963 with the study's script.

.. list-table:: RB lengths at ICS = 0.35 mA and 35 units, from benches/studies/coupling.tcl on commit ef25963
   :header-rows: 1

   * - RB length
     - RB x CC, tt_27, ss_m40, ff_85 (us)
     - 10 MHz IIP3, tt_27, ss_m40, ff_85 (dBm)
     - 100 MHz products, lower and upper (uV)
     - 100 MHz IIP3 (dBm)
     - Floor, tt_27 and ss_m40 (dB)
     - Settling at 1 us, tt_27 and ss_m40 (dB)
     - Largest settling change (uV)
   * - 9 um
     - 0.335, 0.433, 0.251
     - +5.19, +3.80, +8.28
     - 56.04, 14.50
     - +9.31
     - -60.4, -47.1
     - -36.6, -8.7
     - 0.80
   * - 18 um
     - 0.671, 0.866, 0.504
     - +4.80, +3.57, +7.92
     - 39.76, 8.48
     - +10.80
     - -56.0, -64.5
     - -14.5, -16.4
     - 3.44
   * - 29 um
     - 1.081, 1.397, 0.812
     - +4.74, +3.54, +7.97
     - 32.29, 15.78
     - +11.70
     - -58.3, -63.0
     - -16.0, -18.1
     - 4.23
   * - 44 um
     - 1.641, 2.120, 1.232
     - +4.75, +3.56, +8.09
     - 27.60, 20.64
     - +12.38
     - -55.3, -57.8
     - -17.7, -19.1
     - 3.57

RB x CC falls to 0.75 of its typical value at ff_85 and rises to 1.29 times
it at ss_m40. The 10 MHz IIP3 stays within 0.44 dB of that at 44 um at every
corner, so the common-source path's phase lead at 10 MHz, about 3.6 degrees
at ff_85 with 9 um, costs that pair no cancellation.

The 100 MHz IIP3 does move with RB x CC. As RB x CC falls from 1.64 to
0.335 us, the lower product rises from 27.6 to 56.0 uV, the upper falls from
20.6 to 14.5 uV, and IIP3 at tt_27 falls from +12.38 to +9.31 dBm. The
second-order current at the 1 MHz tone spacing reaches the common-source
gates through the high pass of RB and CC, which turns it by about 25 degrees
at 9 um against 6 degrees at 44 um. That term enters the lower and the upper
product with opposite signs of its phase, so the two products part as RB x CC
falls, and no balance of the two paths' magnitudes cancels both.

The issue's rule, the length that lets the decks settle soonest while the
10 MHz pair keeps its cancellation, would have taken 9 um. Its largest
change when 1 us of settling is doubled is 0.80 uV, against 3.4 to 4.2 uV
for the longer lengths. The change is compared in uV, since the least
product, against which the dB figure is taken, moves with RB x CC at a fixed
point. The stage does not take 9 um, because the 100 MHz IIP3 is the
objective of the IM3 search and 9 um costs 3.1 dB of it at this point, while
the 10 MHz IIP3 hardly moves. Two runs on the working tree after commit
ef25963 show the same away from the study's point. The first cut's scan
(``bin/lesfa size --first``) read +9.31 dBm at tt_27 and 0.35 mA with 9 um,
and +12.65 dBm with 44 um and the decks of that commit. twotone100 at the
four corners of the objective with 9 um gave a worst corner of +7.58 dBm at
0.35 mA and 35 units, +7.93 dBm at 0.30 mA and 35 units and +7.74 dBm at
0.35 mA and 41 units. The stage
keeps 44 um, the longest RB x CC of the study and the one whose 100 MHz IIP3
is best, and the decks take the settling time that it needs. The study
prints this choice beside the length that settles soonest.

The study tries deck settings of twotone100 at the length that settles
soonest.

.. list-table:: Deck settings of twotone100 with RB of 9 um, from the same run
   :header-rows: 1

   * - Settling
     - Step
     - reltol
     - Least product, tt_27 and ss_m40 (uV)
     - Floor (dB)
     - Settling (dB)
   * - 1 us
     - 20 ps
     - 1e-6
     - 14.32, 2.18
     - -60.4, -47.1
     - -36.6, -8.7
   * - 1.5 us
     - 20 ps
     - 1e-6
     - 14.65, 2.96
     - -60.7, -50.2
     - -34.4, -17.1
   * - 2 us
     - 40 ps
     - 1e-6
     - 14.48, 2.62
     - -57.6, -40.0
     - -55.5, -27.0
   * - 2 us
     - 20 ps
     - 1e-5
     - 13.77, 2.63
     - -27.4, -11.1
     - -55.0, -27.6
   * - 2.5 us
     - 50 ps
     - 1e-6
     - 14.63, 2.92
     - -54.7, -37.1
     - -35.1, -20.0
   * - 3 us
     - 50 ps
     - 1e-6
     - 14.49, 2.69
     - -54.6, -36.4
     - -58.7, -38.5

Even at 9 um the decks needed 3 us, since the upper product at ss_m40 stands
near a null of 2.2 to 3.0 uV there. reltol = 1e-5 raises the floor to 11 dB
under the least product at ss_m40, so the decks keep 1e-6. Steps of 40 and
50 ps keep the floor at least 36 dB under. The settling figure does not fall
steadily with the settling time and reads worse at 1.5 and 2.5 us than at 1
and 2 us.

With 44 um the settling time was chosen from runs of ``bin/lesfa floor
-deck`` on copies of twotone100 with the settling time changed, on the stage
written with each RB through the coupling option, at the search's start
point on the working tree after commit ef25963. The step is 50 ps and
reltol = 1e-6 in every row, and the row of 7 us is that of the table in
section Numerical floor.

.. list-table:: Settling time of twotone100 at the search's start point
   :header-rows: 1

   * - RB length
     - Settling
     - Least product, tt_27 and ss_m40 (uV)
     - Floor (dB)
     - Settling (dB)
   * - 29 um
     - 4 us
     - 16.05, 30.99
     - -54.8, -57.4
     - -32.9, -29.2
   * - 44 um
     - 4 us
     - 21.38, 37.34
     - -57.0, -58.8
     - -25.9, -24.4
   * - 44 um
     - 6 us
     - 20.62, 35.97
     - -56.9, -58.6
     - -34.9, -31.1
   * - 44 um
     - 7 us
     - 20.47, 35.63
     - -56.8, -58.5
     - -39.3, -34.6
   * - 88 um
     - 6 us
     - 22.00, 33.94
     - -56.9, -57.6
     - -24.9, -24.5

With 44 um, 4 us falls short at both corners, 6 us holds ss_m40 only 1.1 dB
inside the limit and 7 us holds it 4.6 dB inside, so the decks take 7 us.
The settling follows the settling time over RB x CC. 29 um at 4 us and
44 um at 6 us, both about 3.7 time constants at tt_27, change by 0.35 and
0.36 uV at tt_27 and by 1.05 and 0.98 uV at ss_m40, and 88 um, about twice
the RB x CC of 44 um, falls short at 6 us.

Results
-------

doc/results.rst holds every row of the limits file at its corners on the
schematic, the operating point of smallsig and the mismatch samples, written
from the signoff run of commit 0f5c418 on the searched sizing, ICS of 0.30 mA
and 29 units of R1. Every binding row is met on the schematic at every
corner, apart from the mismatch row, which is run at tt 27 C alone. The IIP3
at 100 MHz lies between +9.10 dBm at ff -40 C and
+13.25 dBm at tt 85 C, and is +11.74 dBm at tt 27 C. The worst corner stands
4.95 dB over the +4.15 dBm of the first cut in the signoff run of commit
dd22732. All 40 mismatch samples at tt 27 C and 1.35 V reach -3 dBm, the
least at +9.60 dBm. The stage draws at most 2.351 mA, at fs 85 C, inside the
plan's 3.3 mA. Every signal current stands within 4.7% of its ratio to
IBIAS, and every device keeps at least 53 mV over Vdsat at 1.5 V
(``bin/lesfa budgets`` in the same run).

The stage's IIP3 now stands 11.8 to 14.8 dB over that of lesfa_amp_cs at the
five corners of the row that gates nothing, over its 10 dB, where the first
cut stood only 2.0 to 3.7 dB over it.

Output common mode
------------------

benches/studies/rcm_study.tcl runs twotone100 at tt 27 C on copies of the
stage with a zero-volt source in the drain of each of M1 to M4, with and
without RCM, and over R1 counts with RCM. Each path's product is the lower
product in the drain current of M1 or M4, and its phase is taken against
2 phi1 - phi2 of that current's own fundamentals.

.. list-table:: Path products at tt 27 C, from benches/studies/rcm_study.tcl on commit dd22732
   :header-rows: 1

   * - Output termination
     - R1 units
     - CS product (uA)
     - CS phase (deg)
     - CG product (uA)
     - CG phase (deg)
     - IIP3 (dBm)
   * - 1 H feeds only
     - 35
     - 0.545
     - 176.1
     - 1.348
     - 179.8
     - -2.78
   * - 1 H feeds, RCM of 4 units
     - 35
     - 0.253
     - -3.5
     - 0.527
     - -176.7
     - +5.67
   * - RCM, ideal current sinks
     - 35
     - 0.256
     - -4.6
     - 0.529
     - -177.0
     - +5.71
   * - 1 H feeds, RCM of 4 units
     - 20
     - 0.204
     - -3.8
     - 0.505
     - -176.7
     - +5.16
   * - 1 H feeds, RCM of 4 units
     - 48
     - 0.277
     - -3.4
     - 0.536
     - -176.7
     - +5.94

Without RCM both products stand within 4 degrees of each other and IIP3 is
-2.8 dBm, as the workshop prototype of the architecture showed (169 and 174
degrees, -3.0 dBm). With RCM the two products stand 173 degrees apart, 7
degrees from opposition, as the workshop's -4 and 180 degrees did. The
phases agree with the workshop within 7 degrees.

The magnitudes do not. The common-gate product is 0.51 to 0.54 uA from 20 to
48 units of R1, and the common-source product rises only from 0.20 to
0.28 uA, so the two never cancel and IIP3 moves only from +5.2 to +5.9 dBm.
The workshop reached +14.3 dBm at 24 units with RCM of 1 kohm and ideal
bias. The quasi-static estimate of the first cut put the null at 26.2 units
at tt 27 C. That estimate is a DC sweep, which leaves out every capacitance
and the impedances that the second-order currents meet at twice the tone
frequency, and the two-tone run shows that it does not hold at 100 MHz.
Ideal current sinks in place of MB3 and MB4 leave both products within 1%, so
the sinks do not explain the difference. The first cut's grid of R1
therefore holds no null at 0.75 mA, and the IM3 search must move the bias
current as well (pending row lesfa:sizer:null_estimate).

Crossings
---------

benches/studies/crossings.tcl runs smallsig at the crossings of the ranges
that the limits file leaves out: ss at -40 C and ff at 85 C at 1.35 V, tt at
27 C at 1.35 V, and each process corner against the opposite passives.

.. list-table:: smallsig at the crossings on the searched sizing, from benches/studies/crossings.tcl on commit 0f5c418
   :header-rows: 1

   * - Crossing
     - IDD (mA)
     - gain (dB)
     - NF (dB)
     - S11 (dB)
     - least Vds - Vdsat (mV)
     - VDD - VC (mV)
   * - ss, -40 C, 1.35 V
     - 2.257
     - 13.85
     - 6.12
     - -9.52
     - 17, MPC
     - 164
   * - ff, 85 C, 1.35 V
     - 2.296
     - 10.78
     - 8.42
     - -7.93
     - 50
     - 377
   * - tt, 27 C, 1.35 V
     - 2.278
     - 12.35
     - 7.37
     - -8.65
     - 67
     - 256
   * - ss, -40 C, low passives
     - 2.288
     - 13.27
     - 6.04
     - -10.40
     - 73
     - 393
   * - ff, 85 C, high passives
     - 2.337
     - 11.69
     - 8.45
     - -7.54
     - 122
     - 388

Every row of the limits file is met at the crossings. At ss, -40 C and
1.35 V the PMOS leg that feeds VC keeps only 17 mV over Vdsat, under the
50 mV of the plan, which asks for it at ss -40 C at 1.5 V and at tt 27 C at
1.35 V only. VC then stands 164 mV under VDD, and every finger of the PMOS
mirror has the same Vdsat, so only a wider mirror lowers it. On the first
cut the same leg kept 8 mV. Doubling the width of every PMOS finger raised
that margin to 35 mV in one run on the generator of commit a12f011 and was
not kept, since it doubles the mirror's area. The miss stands in
signoff/pending as lesfa:corners:crossings.
