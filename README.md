# kirtile

kirtile is a Python 3.11 library of IHP SG13G2 layout primitives and an array compiler for a low-leakage analog observation path. Quiet nodes of microwatt sensor and bias blocks reach one bond pad through guarded T-switches, a decoder in sg13g2_stdcell cells, a guard buffer and a 1.2 V analog pad with ESD and a supply clamp. The first product is kt_obs8, with eight channels. Its specification is signoff/obs8.limits.toml.

## Use

Two commands do all set-up on a fresh machine of the project's kind:

    make         # builds specs/obs8.yaml into build/obs8/
    make test    # unit tests, then `signoff run signoff/obs8.toml` whole

`make` creates the Python 3.11 venv in .venv from requirements.txt on its first run. Another specification is built with `make SPEC=path/to/spec.yaml`, into build/NAME/ where NAME is the file's stem.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Until then the run ends `SIGNOFF OPEN`, and every item that is not met stands in signoff/pending with its reason.

## Dependencies

| Tool or package | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| KLayout 0.30 with the kit's SG13_dev PCells | drawing every cell under `klayout -zz -r`, with KLAYOUT_PATH at the kit's klayout folder |
| ngspice 45 with the kit's .spiceinit and corner libraries | benches, run by `signoff` and by the project's own comparison tests |
| Magic and Netgen | called by `signoff` for extraction and LVS |
| IHP SG13G2 under PDK_ROOT | models, PCells, DRC and LVS decks |
| numpy, scipy, jinja2, PyYAML, pytest | the Python 3.11 package and its tests |
| klayout (PyPI) | the project's own geometry checks outside the KLayout application |

No named package was replaced.

## Build steps

| Step | Runs in | Reads | Writes |
|---|---|---|---|
| spec | Python 3.11 (`kirtile.spec`) | the YAML specification | build/NAME/spec.json |
| cells | `klayout -zz -r kirtile/layout/cells.py` | spec.json, the kit's sg13g2_stdcell GDS and LEF | build/NAME/cells/CELL.gds and CELL.json (abstract) |
| plan | Python 3.11 (`kirtile.planner`) | the specification, the kt_channel, kt_slice, kt_addr and kt_rails abstracts | build/NAME/placement.json and abut.json |
| tile | `klayout -zz -r kirtile/layout/tiler.py` | a placement, the cell GDS | build/NAME/gds/BLOCK.gds |
| netlist | Python 3.11 (`kirtile.netlist`, jinja2) | the specification, kirtile/templates, the placements | build/NAME/spice/CELL.spice |

The placement is the single source of both the stacked layout and its netlist. It lists every instance with its origin, orientation and the net on each pin, the routes and vias, the block pins and the port order. The tiler draws exactly what it lists, and the netlister writes one X line per instance from the same pins and never reads the GDS.

A specification must give its name, kit, channels, the switch's topology and TG a's sizes, esd_fingers and the ring. TG b's sizes and the rails block may be left out, whole or a key at a time, and every key left out takes the design value in the table below, the design point of doc/switch.rst and doc/rails.rst. spec.json records every value used, and a key given at its design value builds the same as the key left out. A specification that fails to parse, has an unknown key, gives a key twice, lacks a required key or holds a value outside its range stops the build with a message that names the key and the allowed range, and nothing is written.

| Key | Allowed | Left out |
|---|---|---|
| name | lower case, digits and underscores, up to 32 characters | refused |
| kit | ihp-sg13g2 | refused |
| channels | 2 to 16 | refused |
| switch.topology | tee or plain | refused |
| switch.wn_um, switch.wp_um | 0.15 to 100 (TG a, and the plain gate) | refused |
| switch.l_um | 0.13 to 10 (TG a, both devices) | refused |
| switch.b_wn_um, switch.b_wp_um | 0.15 to 100 (TG b; read by the tee topology only) | 9 and 12 |
| switch.b_ln_um, switch.b_lp_um | 0.13 to 10 (TG b's NMOS and PMOS lengths; tee only) | 0.13 and 0.25 |
| rails.diode_w_um, rails.diode_l_um | 0.15 to 10 and 0.13 to 10 (the four PMOS diodes of kt_rails) | 1 and 3.6 |
| rails.mirror_w_um, rails.mirror_l_um | 0.15 to 10 and 0.13 to 10 (one unit of the bias mirrors) | 0.5 and 8 |
| rails.mirror_fingers | 1 to 8 (fingers of one unit) | 1 |
| rails.ratio | 1 to 16 (reference units per output unit of kt_mirror_n, which divides IBIAS by it) | 10 |
| rails.decap_pf | 0.1 to 8 (each rail's MIM capacitor to VSS) | 2.4 |
| esd_fingers | 1 to 12 | refused |
| ring.style | ptap, nwell or both | refused |
| ring.tap_pitch_um | 0.68 to 12 (at least twice the contact pitch, so that any tap length can be contacted at a step between the kit's minimum and the tap pitch; at most 12 because the kit allows tap Activ 6 µm beyond a contact, rule LU.d) | refused |

The pair section is optional. Each type that it gives (n and p for sg13_lv devices, n_hv and p_hv for thick-oxide sg13_hv devices) asks for a matched pair cell, kt_pair_n, kt_pair_p, kt_pair_n_hv or kt_pair_p_hv, and must then give all three keys. The sizes are also checked together, so a width that splits into units outside 0.3 to 30 µm or leaves them more than 0.5 % short on the 5 nm grid is refused in the same way as a value out of range, and so is a thick-oxide gate shorter than the kit allows.

| Key | Allowed |
|---|---|
| pair.TYPE.w_um | 0.6 to 400 (each device of the pair, split evenly into its units) |
| pair.TYPE.l_um | 0.13 to 100, on the 5 nm grid, and at least 0.45 for n_hv and 0.4 for p_hv |
| pair.TYPE.fingers | an even count from 2 to 16 (units of each device, two to each A B B A group) |

## Cells

| Cell | Content | Ports |
|---|---|---|
| kt_tap_strip_p | p+ substrate tap strip, contacts at no more than the tap pitch | VSS |
| kt_tap_strip_n | n+ tap strip in its own NWell | VDD |
| kt_tgate | TG a: sg13_lv transmission gate, NMOS and PMOS side by side with their body taps, fingers of at most 3 µm, the PMOS in an NWell of its own net W | A B C CN W VSS |
| kt_tgate_b | TG b: the same gate with its own widths and separate NMOS and PMOS lengths | A B C CN W VSS |
| kt_tgate_min | the same gate at minimum size (0.15/0.13 µm), one finger each | A B C CN W VSS |
| kt_channel | guarded T-switch: TG a (IN to the mid node), TG b (mid node to OUT), TG s (mid node to GUARD) and the well switch of TG a, each group in its own ring | IN OUT GUARD CA CAN CB CBN CS CSN CW CWN VDD VSS |
| kt_mirror_n | NMOS current mirror: the reference holds ratio units and each of its two outputs one unit, in two rows of which the second is the first reversed (common centroid), dummies at the row ends, inside its own ring | IN OUT1 OUT2, and VDD VSS as the ring holds them |
| kt_mirror_p | PMOS current mirror, ratio 1, one output, drawn in the same way | IN OUT, and VDD VSS as the ring holds them |
| kt_pair_n | NMOS matched pair: devices A and B of fingers units each, in one row ordered A B B A and repeated, a dummy at each end, the body tap along the row, inside its own ring. Where a unit reaches further than 19 µm from that tap, a second body tap runs along the other side of the row, joined to the first through the dummies, so that the row's diffusion meets the kit's latch-up rules with ties of its own. The dummies and the body are on VSS, and every unit has its source on the same side | DA DB GA GB S, and VDD VSS as the ring holds them |
| kt_pair_p | PMOS matched pair drawn in the same way, with the dummies and the NWell on the well pin B | DA DB GA GB S B, and VDD VSS as the ring holds them |
| kt_pair_n_hv, kt_pair_p_hv | the same pairs of thick-oxide devices, with one ThickGateOx field over the row, its gate heads and its tap | as kt_pair_n and kt_pair_p |
| kt_rails | gate rails: VGH = min(VDD, GUARD + Vd) and VGL = max(VSS, GUARD − Vd) from two chains of PMOS diodes biased at IBIAS / 10 through kt_mirror_n and kt_mirror_p, a MIM capacitor on each rail (doc/rails.rst) | GUARD VGH VGL IBIAS VDD VSS |
| kt_guard | guard buffer that drives GUARD to the voltage of OUT: complementary input pairs behind R in and R fb, a folded summing stage and a class-AB thick-oxide output, sized from kirtile.sizing.GUARD. Its four matched pairs are kt_pair cells, its four bias mirrors kt_mirror cells, and its plain devices sit in rings of their own, on two rows either side of a routing channel (doc/guard.rst). It is not yet placed in a block | OUT GUARD IBIAS VDD VSS |
| kt_slice | one channel's decoder slice: the address decode and the sequence in sg13g2_stdcell cells, instanced from the kit's GDS at build time, and the gate drivers and timer drawn by kirtile (doc/decoder.rst) | B0 B1 B2 B3 EN NB VGH VGL CA CAN CB CBN CS CSN CW CWN VDD VSS |
| kt_addr | four sg13g2_inv_1 that give the address complements on the corridor above the top tile | A0 A1 A2 A3 A0N A1N A2N A3N VDD VSS |
| kt_mux8 | the stack of eight tiles, each a kt_channel with its kt_slice to the east, kt_addr above the stack and kt_rails below it (kt_muxN for N channels) | IN0 to IN7, OUT, GUARD, A0 to A2, EN, VGH, VGL, IBIAS, VDD, VSS |
| kt_abut | a stack of three tiles, which holds both kinds of tile junction (shared VDD rail and shared VSS rail), with its rails | as kt_mux8, for three channels |

With switch.topology plain, kt_channel holds TG a alone between IN and OUT, with the ports IN OUT CA CAN VDD VSS, and its stack has no GUARD bus.

In kt_channel, C at its on level and CN at its on level turn a gate on. TG a and TG b take their on levels from VGH = min(VDD, GUARD + Vd) and VGL = max(VSS, GUARD − Vd); TG b is held off at VGL and VGH, TG a at VSS and VDD, and TG s and the well switch use the rails. TG b and TG s sit in NWells on GUARD, and the well switch puts TG a's NWell on GUARD while CW is high and on VDD while it is low. doc/switch.rst gives the levels, the Vd window and the reasons for the sizes. TG s and the well switch are minimum-size gates (0.15/0.13 µm). The ring generator draws a p+ ring tied to VSS, an NWell ring with n+ tap tied to VDD, or both with the p+ ring inside. IN is on Metal2 at the west edge, OUT and GUARD are vertical Metal4 buses, the controls are Metal3 tracks ending at the east edge, and VDD and VSS are Metal2 rails along the top and bottom edges. In a stack every other tile is mirrored, so that neighbours share a rail and the OUT and GUARD buses join by abutment. Two Metal3 spines west of the stack join every VDD rail and every VSS rail. kt_rails sits below the stack, fed by the GUARD bus and the two spines. A kt_slice east of every kt_channel drives the tile's eight controls by abutment. The address, EN, the IBIAS reference and the two rails run up the stack on twelve Metal4 tracks in the slices' corridor, and each slice input takes its track through a Via3 that the planner places by the channel's index. A block of N channels has address pins A0 up to the bits that N needs, and VGH and VGL stay block pins for the benches to observe. The plain topology has no slices and keeps its per-channel controls as block pins. kt_guard is drawn but not yet placed in a block, so the benches drive GUARD from behavioural sources, and the benches of kt_channel alone drive VGH and VGL too.

## Verification

signoff/obs8.toml lists the cells and benches for `signoff`. The benches are in benches/, and the project's own stretch rows are written there beside the locked ones. `make test` also builds stacks of 2 and 16 channels, the plain topology, the ptap and nwell ring styles, three switch sizes and a four-channel stack written in the short form (tests/cases/), and runs signoff's DRC and LVS on each. It builds tests/cases/pair.yaml too, and as no block places a matched pair yet, signoff judges its four pair cells alone with tests/cases/pair.toml. `make rings` runs the ring checker (`kirtile.checks.rings`) on kt_channel, the two mirrors, kt_rails, kt_guard, any matched pairs and every stack of a build, and `make test` runs it on every build. The checker requires every MOS device to lie in the hole of a closed ring of the specified style, contacted at no more than the tap pitch and tied by metal to its supply label. On a stack it is given `--digital kt_slice --digital kt_addr`, which leaves out the devices drawn wholly inside those cells (standard cells, gate drivers and the timer, which are no switches) and fails if a named cell is not placed. `make shields` runs the shield checker (`kirtile.checks.shields`) on the same layouts. It requires that no sensitive net (IN, OUT, GUARD, PAD, mid nodes MID) crosses a standard-cell row unless a VSS plate lies between, that no control net (CA to CWN, and TG a's well line WELL, which moves at every channel change) crosses a sensitive net without such a plate, and, with --rows, that the layout holds at least that many rows. The Makefile asks every tee stack for a row per channel. Nets are extracted through the hierarchy, and each net is named by the labels of the outermost cells that label it, so a tile's control tracks and mid node are judged in a stack by the names kt_channel gives them, with the tile named in the message, while a stack's IBIAS keeps its own name rather than the IN of the mirror below it. A plate counts when its net carries VSS. Where a switch cell (kt_tgate, kt_tgate_b, kt_tgate_min) crosses its own terminals, such as TG a's B strap over its body tap or a well switch's A strap over its B fingers, the crossing is left out, because that coupling belongs to the device and a plate cannot be drawn between its Metal1 and Metal2. A wire of the cell above that reaches beyond such a crossing is still judged. `make rules` runs the rules checker (`kirtile.checks.rules`) on every cell and block of a build, and `make test` runs it on every build. It measures the kit's rule LU.b: every part of N+ Activ outside NWell must lie within 20 µm of a substrate tie, which is p+ Activ outside NWell with at least one contact. The distance is Euclidean and is read with a 64-sided disc drawn inside the circle, so it is never read short and at most 0.12 % long. The checker prints the worst distance of each layout and fails on any part further away, on an unreadable layout and on a layout without Activ. The spacing rules beside wide lines are not measured yet (signoff/pending). The switch drive and its study are in doc/switch.rst, the gate rails in doc/rails.rst, the decoder, gate drivers and sequence in doc/decoder.rst, the channel's figures and the run that made them in doc/channel.rst, the stack's in doc/mux.rst, the package model, its pin data and the early bandwidth bench of kt_mux8 in doc/package.rst, the CI times in doc/ci_budget.rst and the design review's findings in doc/design_review.rst.

## Known issues

Findings of checks that signoff does not make stand here by the name under which they were reported, until the reporting check passes.

| Name | State |
|---|---|
| obs8:drc:kt_guard/LU.b | Reported as 22 parts of N+ Activ outside NWell more than 20 µm from a substrate tie, one in each unit of kt_guard_pair_in, whose units are 30 µm tall. The row now has a body tap at each end of its units. Every part of N+ Activ in kt_guard lies within 17.28 µm of a substrate tie (`make rules` on the tree of the commit that adds this row), and every unit of the cell's pair rows within 19 µm of its row's own taps, the guard ring left out (tests/test_guard_layout.py). kirtile.checks.rules counts the guard ring as a tie and passed the reported layout too, with 17.7 µm at worst, so it does not show the finding. The reporting check is not on this machine and has not been run on the redrawn cell. |
