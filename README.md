# jujpulserprims

A Tcl layout-primitive library for SKY130 and the blocks of a current-mode,
SAR-calibrated bipolar ultrasound pulser channel. One channel drives one
transducer element (18.29 pF in parallel with 4 kOhm) from a single 10 V rail.
Two HV current mirrors, fed by 6-bit current DACs, charge and discharge the
element, and a calibration burst at the start of each frame finds the DAC
code of each of the five steps P0, P1, P2, N2 and N1 by successive
approximation. The design follows the channel plan, revision 2, as changed by
doc/plan_changes.rst.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source, runs the sizing script, and runs `signoff run signoff/pulser.toml` |
| `make test` | builds, runs every test of the project (`tclsh tests/run.tcl`, ending in a line `N passed, N failed, N listed misses`), then `signoff run signoff/pulser.toml` |
| `make pex` | writes pu_mirror's own wire-resistance extraction, build/pex/pu_mirror.spice, which sign-off simulates |
| `make devchar` | renews the committed device table sizing/device_table.tcl from sizing/devchar.sp |
| `make report` | renews the committed doc/sizing_report.txt |
| `make unitchar` | renews the committed unit table sizing/unit_table.tcl: DAC unit candidates and the MIM unit capacitor at three corners |
| `make unitmc` | renews the committed doc/unit_mc.txt, a fixed-seed Monte Carlo of one unit pair of each DAC at the sizing's units |
| `make ringcheck` | runs the guard-ring check on every built layout |
| `make shieldcheck` | runs the shield check on the cells that the floorplan places under the MIM array (li1 and met1 only) |
| `tclsh doc/runs/pd_leak_point.tcl` | after `make`, the power-down leakage point of the sized output mirrors that the change note's power table quotes |

CI runs `.ci/run`, which installs what it uses, checks that every tool is on
PATH, runs `make test` and prints signoff/pending. A test case that fails
and is kept stands in tests/misses with its reason; the total prints it and
does not count it as failed.

## Sign-off

The project's sign-off is the command `signoff`, installed on the machine.
It runs the kit's DRC decks, LVS, extraction and the project's benches on the
extracted netlists, and holds each figure against the specification's limits
in signoff/pulser.limits.toml, a locked copy that is never edited. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, the one list of what is not
yet met or not yet built.

The cells are extracted with wire resistance (`parasitics = "rc"`), except
divider_array. Magic's resistance extraction fails on a cell with no MOS
device, so divider_array runs with capacitance only; a hand estimate of its
wiring's resistance (plan changes, section 11) puts the lag that it adds at
the sampling edge under 1 mV at the output.

pu_mirror is simulated on the project's own extraction instead
(`extracted`), build/pex/pu_mirror.spice, which `make` writes with
layout/reduced_rc.tcl. Magic's whole network of that cell holds about
21,000 resistors once signoff has reduced it, most of them on the VHV
guard ring, which is too slow for the slew bench in CI. The project's
extraction leaves the guard rings and body taps out of Magic's resistance
network and does not extract VSS, which feeds no device. It puts each
device's body on its source, since the tap strips tie the well to the
source straps and no current flows in it. It then removes every inner node
with three neighbours or fewer, which is exact, and joins the ends of every
resistor under 1 ohm. The gate straps, the drain bus and the source bus
stay, and the 1,670.9 fF of wiring capacitance that Magic finds between
each pair of nets is spread half over the pieces of either net. The table
below gives the network's size, as `make pex` prints it.

| Network | Devices | Nodes | Resistors |
|---|---|---|---|
| Magic, rings and taps left out | 189 | 2,482 | 3,190 |
| reduced, as simulated | 189 | 1,056 | 1,808 |

tests/mirror_rc.test holds the reduced network to Magic's whole one in
DC and AC, within 0.5 % and 2 %; the worst difference is 0.05 %.
tests/reduced_rc.test holds the reduction to small networks whose resistances
and capacitances follow from a hand calculation.

## Guard rings

Every g5v0d10v5 device sits inside a tap ring drawn by
layout/prim/guard_ring.tcl: a p tap ring on VSS around NMOS, and around PMOS
an n tap ring on the well's rail inside the nwell, with an outer p ring on
VSS for a 10 V well. The ring rules (width, contact pitch, largest gap
between contacts, well enclosure and spacing) are held once, in that file,
with the kit rules that they come from. The ring tap is 0.29 um wide, a
0.17 um contact (licon.1) with 0.06 um of tap on each side; along the ring
the tap holds every contact by 0.12 um or more, the tap's enclosure rule
(licon.7).

Each cell keeps other wells out of a keep-out 1.25 um past its nwell, half
of the largest spacing that any well can face: a well biased at 7.2 V or
more keeps 2.5 um from every nwell on another net (hv.nwell.1). Cells of
any voltage class may therefore abut on their keep-outs.

No DRC deck on this machine checks hv.nwell.1, so the ring check below
does. The SkyWater rules mark such a well with the text shv_nwell (hv.X.6),
which Magic cannot write to GDS, since its comment layer has no GDS layer.
signoff runs the kit's precheck deck, which has no hv.nwell.1, and Magic's
deck, which checks 2.0 um between HV wells (nwell.8) only. The kit's full
KLayout deck keys the rule to the vhvi layer, which the rules give to
terminals at 12 V to 16 V and which that deck refuses over hvi (its
vhvi.3), where every g5v0d10v5 well lies. Run on a copy of pu_mirror with
vhvi over its well and a second nwell 2.4 um away, with its front-end rules
turned on, that deck reported vhvi.3 and no hv.nwell.1. The tag is
therefore not drawn.

Extraction and LVS cannot see a missing ring, so layout/check/ringcheck.tcl
reads each built GDS and fails where a ring is missing, open, too narrow, of
the wrong type, too sparsely contacted or on the wrong net, and where a 10 V
well, one with an n tap on VHV, lies less than 2.5 um from an nwell on
another net. `make test` runs it on every layout, and sign-off plants
tests/faults/hv_guard_ring_deleted.patch in a copy of the project, which the
check must catch.

The same primitive draws the 1.8 V rings, with the 1.8 V taps and their own
rules held beside the HV ones: a p tap ring on VSS for nfet_01v8 and an n tap
ring inside its nwell for pfet_01v8. The DAC unit arrays (dac_up_array and
dac_down_array, from layout/prim/unit_array.tcl) sit in such a p tap ring.
The ring check reads only the HV rules and the well spacing, and passes a
cell that holds no HV device.

## DAC unit arrays

layout/prim/unit_array.tcl draws the matched current sources of a
binary-weighted DAC, 2^b - 1 nfet_01v8 units that share one gate and one
source. The units sit on a computed common-centroid grid (9 rows of 7 for six
bits) with bit 0 at the centre and every other bit in pairs mirrored through
it, inside a ring of dummy units and a p tap ring. The ports are listed in the
table below.

| Port | Use |
|---|---|
| G | gate of every unit, no DC current |
| D0 to D(b-1) | drains of the 2^i units of bit i |
| VSS | sources, bodies, dummies and tap ring |

The unit size comes from the sizing script (doc/sizing_report.txt, section
6): the least gate area whose hand mismatch meets the DNL allowance of 0.15
LSB at 3 sigma, with the spread of the bench's worst-step figure, and whose
current at the 0.35 V DAC node is at least 0.975 of its current at 0.55 V at
every corner. doc/unit_mc.txt checks the chosen units by a Monte Carlo of
one unit pair.

The arrays are wired in li1 and met1 only, so that the floorplan can place
them under the MIM array's met2 shield. Facing rows share either a tap gap,
with both rows' gate contacts under li1 gate bands and a tap strip under a
met1 VSS bus, or a drain gap, with one met1 track for each bit of the two
rows; every drain reaches its track on li1. An li1 trunk inside the ring
joins the gate bands, and G leaves on met1 below the first row. Outside the
ring each gap's tracks fan out to one met1 riser per bit, the D ports,
passing under the higher bits' risers on li1 bridges; the VSS buses run
left to a met1 trunk. layout/check/shieldcheck.tcl fails a cell that holds
via1 or any layer from met2 up, and sign-off plants
tests/faults/unit_array_met2.patch, which the check must catch.

The unit_array bench (benches/unit_array_tb.spice, post-processing
sizing/unit_post.tcl) holds every drain at the DAC node voltage at once, so
every bit conducts, with the gate on a reference unit, and gives each bit's
error against its weight at every CI corner, the DNL of a 40-run mismatch
run at tt and ss_cold, and the MSB current against the unit table. Its bit
weights and DNL hold only with every bit conducting. With a bit conducting
alone, as an interrupting bit switch leaves the others, the MSB of either
array falls short of 32 times bit 0 alone by more than the 0.05 LSB of row
unit_bit_weight, because the drop on the arrays' VSS wiring then changes
with the code (plan changes, section 11, names the run). The channel plan
(revision 4, sections 12.2 and 12.3) gives the pull-down DAC such switches
and steers the pull-up DAC's units, which keeps them conducting; the dac
bench of build step 3, over all 64 codes, is what will hold the drop.

## MIM divider array

layout/prim/mim_array.tcl draws the divider's cap_mim_m3_1 units in a
common-centroid grid with a ring of dummy units over a grounded met2 shield:
C1 as two equal strings in series (C1a between OUT and MID, C1b between MID
and DIV), C2 between DIV and VSS and the hold unit between HOLD and VSS.
Each unit's top plate is contacted by a small via3 pad at its channel edge,
and no met4 runs over a plate, where extraction would count a capacitance
that the capm plate screens on silicon. C1's middle node runs in met4 over
a met3 screen on OUT, and the hold unit's tracks are fenced by VSS. The
divider bench (benches/divider_tb.spice, post-processing
sizing/divider_post.tcl) steps the output to the levels that calibration
compares, with the divider node and C1's middle node reset at 0 V, and
holds the extracted array's output to the sizing's hand model, the ratio's
shift over the MIM corners and over the levels to their shares of the
amplitude budget, every plate voltage to the MIM model's 5 V, and the
wiring from OUT and from C1's middle node into the hold node to 0.3 fF and
0.5 fF. The hand
model takes the array's extracted wiring as design inputs (sizing/design.tcl,
c_par_*). Beneath the shield only li1, met1 and the device layers stay free
for other blocks.

## Tools

| Tool | Version | Use |
|---|---|---|
| signoff | as installed | DRC, LVS, extraction, benches, limits |
| Magic | 8.3 | layout generators, extraction |
| Netgen | 1.5 | LVS, through signoff |
| KLayout | 0.30 | the kit's DRC deck, through signoff |
| ngspice | 45 | device characterisation and benches |
| xschem | 3.4 | bench schematics, netlisted by `make` |
| tclsh | 8.6 with tcltest | sizing script, hand model, tests |
| GNU make | 4 | builds |

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). ngspice runs the
kit's models in its HSPICE compatibility mode (`set ngbehavior=hsa`), as the
kit's start-up file and signoff do. Device lengths in decks are written as
numbers: the HV devices' model bins meet at 1, 2 and 4 um, and a length
written as an expression can round into the neighbouring bin.

## Device substitutions

The kit has no nfet_05v0 or pfet_05v0, so the 5 V driver domain uses the
nfet_g5v0d10v5 and pfet_g5v0d10v5 devices. The comparator's input pair is
pfet_01v8_lvt instead of pfet_01v8, because a pfet_01v8 pair cannot compare a
0.9 V input from a 1.62 V supply at the slow corner and -40 C.

## CI cost

The table below gives the wall time of each stage of `make test` in a clean
clone with an empty HOME, under `taskset -c 0,1` as on the 2-core CI
machine, read from the time stamps of the files that each stage writes in
one `.ci/run` of the repair change (pu_mirror on its reduced wire-resistance
network), beside those of one `.ci/run` of the commit before it (696b358,
pu_mirror with capacitance only) under `taskset -c 4,5`. `apt-get` found its
packages installed. In the sign-off run of the repair change report.json
gave 11 s for DRC, 221 s for LVS and 224 s for extraction, which run side by
side with the benches, 427 s for the spec check (the slew bench's copies at
three corners, the unit array bench with 40 mismatch runs at tt and at
ss_cold, and the divider bench) and 6 s for the two planted faults. Of the
project tests, tests/mirror_rc.test takes about 20 seconds.

| Stage | 2 cores, before (s) | 2 cores, repair change (s) |
|---|---|---|
| packages, tool checks, device table at three corners | 21 | 25 |
| unit table, three corners | 14 | 14 |
| sizing script | 82 | 84 |
| unit pair Monte Carlo, tt and ss_cold | 10 | 12 |
| layout generators, pu_mirror extraction, schematic netlists | 3 | 4 |
| project tests | 51 | 52 |
| signoff run | 272 | 432 |
| total | 455 | 623 |

The slew bench alone (`signoff sim signoff/pulser.toml slew --corner
tt,ss_cold,ff_hot`, one corner a core under `taskset -c 4-7`) took 230 s
to 245 s a corner on the reduced network, against 128 s to 136 s with
pu_mirror's capacitance only.

## Layout

| Folder | Contents |
|---|---|
| sizing/ | sizing script, hand model, device and unit characterisation with their tables, unit pair Monte Carlo, bench post-processing |
| benches/ | SPICE decks of the unit array and divider benches |
| layout/ | Magic Tcl primitives (prim/), cell generators (cells/), the guard-ring and shield checks (check/), pu_mirror's own wire-resistance extraction (reduced_rc.tcl) |
| xschem/ | cell symbols and benches |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | test files; cases/ holds the inputs that the project writes, fixtures/ those from elsewhere |
| doc/ | plan changes, design review table, sizing report, area ledger; runs/ holds the scripts of one-off runs that the docs quote, which write their decks to build/runs |

Everything built goes to build/, which is never committed.
