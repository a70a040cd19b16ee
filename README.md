<!-- ------------------------------------------------------------------
     README.md: Eldgrain, SKY130 analog primitives and amplifiers
     ------------------------------------------------------------------ -->
# Eldgrain

## 1 Design

Eldgrain is a Python library of SKY130 layout primitives and the microwatt amplifiers built from them. Each primitive renders its netlist from a Jinja2 template, writes a Magic Tcl script that draws it, and states its matching intent: the groups of devices that must share a centroid. The geometric check proves that intent from the drawn GDS and Magic's extraction of it. The self-biased complementary folded-cascode OTA, the biopotential front end, the gain-boosted OTA and the stimulator driver come in later releases.

Release 0.1.0 holds the primitives (doc/releases.rst): the common-centroid differential pair, the ratioed current mirror, the cascode stack, the p-tap, n-well and deep n-well guard rings, the unit-cell MiM array, the res_xhigh_po string and the 3x3 PNP array.

Release 0.2 brings the self-biased OTA. Its sizing code, schematic and benches (doc/ota_design.rst) and its layout, drawn whole from the primitives (doc/ota_layout.rst), exist. The top cell passes DRC, LVS, extraction and the geometric check, and meets every binding row of the locked table after extraction at the 15 points. signoff/ota.toml ends SIGNOFF OPEN: the gain row does not catch the M3-finger fault, and the remaining items of the specification stand in signoff/pending. Until release 0.2 is cut, pyproject.toml and `eldgrain.__version__` give 0.2.0.dev0.

## 2 Commands

Two commands build and test the library on a fresh machine.

| Command | Does |
|---|---|
| `make` | creates the virtual environment if it is missing, writes the OTA's sizes, renders every netlist, writes and runs every layout script, extracts each layout, runs the geometric check, and runs `signoff run` on every configuration |
| `make test` | the same build, then the sizing check on signoff's extraction of the OTA, pytest, every `signoff run`, and the pending list; fails when a run ends in SIGNOFF FAIL or ERROR |

`make` with no goal makes `all`, which tests/test_makefile.py reads back from make's own database. `make clean` removes build/. The build runs in parallel with `make -j N`. `make sizing` runs `signoff extract signoff/ota.toml ota` and the sizing check on build/extracted/ota.spice. `make sizing-drawn` runs the same check on build/ext/ota.spice, Magic's own netlist of the drawn top, which the M3-finger fault reads because signoff's extraction stops at an LVS mismatch.

The project's own commands run with `.venv/bin/python`, from any folder, for example `.venv/bin/python -m eldgrain.geometry CELL` or `.venv/bin/python -m eldgrain.sizing check NETLIST`. The system's python3 lacks SciPy and Jinja2 and does not run them.

### 2.1 First run

A fresh clone needs three things that the repository does not hold.

| Need | Why |
|---|---|
| the Python package registry | the first `make` creates `.venv` and installs the packages of requirements.txt into it |
| ../shared beside the clone | `signoff run` compares the copied limits with the locked ones in ../shared/lock, and without it the lock check is N/A |
| the tools of section 3 on PATH and the kit under `$PDK_ROOT` | every stage after sizing draws, extracts or simulates |

Every target that runs the package's code makes the environment first and writes the cell list to build/cells.mk, so `make build`, `make sizing-drawn` or `make geometry` work on a fresh clone as well as `make`. Only `make clean` and `make pending` run without it. The package goes into `.venv` in editable form, through setuptools' develop command, so that no wheel package is asked of the registry.

On a clean clone of 88c6bb1 pinned to two cores (`taskset -c 0,1`), with an empty HOME, `make environment` took 19 s and `make -j 2` then took 374 s. It drew, extracted and checked the 28 cells and ended with SIGNOFF PASS primitives and SIGNOFF OPEN ota. `make test` adds pytest and the sizing check, and section 12 gives its times.

## 3 Tools

The build needs Magic 8.3, netgen, ngspice 45, KLayout and the sky130A kit under `$PDK_ROOT`. pyproject.toml requires Python 3.11 or newer, and `python3` makes the environment (3.11.7 here). Python packages go into `.venv` from requirements.txt (Jinja2, NumPy, SciPy, pytest, spicelib and the klayout module).

Sign-off is the installed `signoff` command, which the project needs and does not contain. It judges what the build has made (DRC, LVS, extraction and the specification rows over corners) and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. SIGNOFF FAIL and SIGNOFF ERROR stop `make test`.

## 4 Cells

The primitive test cells are listed in eldgrain/cells.py and signed off by signoff/primitives.toml. Table 1 gives their sizes.

Table 1. Test cells

| Cell | Device | Finger W/L (um) | Arrangement | Gate per device (um2) |
|---|---|---|---|---|
| pair_n_small | nfet_01v8 | 2 / 0.5 | 1 row ABBA, 4 fingers per device | 4 |
| pair_p_small | pfet_01v8_lvt | 2 / 0.5 | 1 row ABBA, 4 fingers per device | 4 |
| pair_n_ota | nfet_01v8 | 5 / 10 | 2 rows ABBA over BAAB, 8 fingers | 400 |
| pair_p_ota | pfet_01v8_lvt | 10 / 5 | 2 rows ABBA over BAAB, 8 fingers | 400 |
| mirror_n_small | nfet_01v8 | 2 / 1 | 2:3, 1 row B A B A B | 8, 12 |
| mirror_p_small | pfet_01v8_lvt | 2 / 1 | 2:3, 1 row B A B A B | 8, 12 |
| mirror_n_ota | nfet_01v8 | 8 / 4 | 2:3, 2 rows B A B A B | 256, 384 |
| mirror_p_ota | pfet_01v8_lvt | 3 / 2 | 2:3, 2 rows B A B A B | 48, 72 |
| mirror3_n_small | nfet_01v8 | 1 / 1 | 2:3:3, 1 row of 16 units | 8, 12, 12 |
| mirror3_p_small | pfet_01v8_lvt | 1 / 1 | 2:3:3, 1 row of 16 units | 8, 12, 12 |
| mirror3_n_ota | nfet_01v8 | 8 / 4 | 2:3:3, 1 row of 16 units | 256, 384, 384 |
| mirror3_p_ota | pfet_01v8_lvt | 3 / 2 | 2:3:3, 1 row of 16 units | 48, 72, 72 |
| cascode_n_small | nfet_01v8 | 1 / 0.5, cascode 1 / 0.5 | 1 row ABBA of stacks, 4 fingers per device | 2 |
| cascode_p_small | pfet_01v8_lvt | 1 / 0.5, cascode 1 / 0.5 | 1 row ABBA of stacks, 4 fingers per device | 2 |
| cascode_n_ota | nfet_01v8 | 4 / 8, cascode 4 / 1 | 2 rows ABBA over BAAB, 8 fingers per device | 256, cascode 32 |
| cascode_p_ota | pfet_01v8_lvt | 3 / 3, cascode 3 / 1 | 2 rows ABBA over BAAB, 8 fingers per device | 72, cascode 24 |
| mirror3_n_centred | nfet_01v8 | 2 / 1 | 2:3:3, 2 rows of 8 units round a dummy unit, the second back to front; D1 on its own gate G1 | 16, 24, 24 |
| cascode_pair_p | pfet_01v8_lvt | 2 / 1 | two cascodes on one gate GC with own sources XA, XB, 1 row A B B A, the diffusion broken between A and B | 8 |
| ring_ptap_pair_n | nfet_01v8 | 2 / 0.5 | pair_n_small in a p-tap ring on VSS, the pair's bulk | 4 |
| ring_nwell_pair_p | pfet_01v8_lvt | 2 / 0.5 | pair_p_small in its own n-well with an n-tap ring, tied to its common source S | 4 |
| ring_nwell_mirror_p | pfet_01v8_lvt | 2 / 1 | mirror_p_small in an n-well with an n-tap ring on VDD, the mirror's bulk | 8, 12 |
| ring_dnwell_pair_n | nfet_01v8 | 2 / 0.5 | pair_n_small in a deep n-well, its n-well ring and n-tap ring on VDD, bulk B the isolated p-well | 4 |

The passive test cells stand in the same cell table. Table 2 gives their sizes.

Table 2. Passive test cells

| Cell | Device | Unit | Arrangement | Drawn value |
|---|---|---|---|---|
| mim_1_10 | cap_mim_m3_1 | 4 x 4 um | C1:C2 = 1:10 in a 3 x 5 grid with 4 filler dummies, in a ring of dummy units | 34.4 fF and 344 fF |
| mim_1_100 | cap_mim_m3_1 | 2 x 2 um | C1:C2 = 1:100 in a 9 x 13 grid with 16 filler dummies, in a ring of dummy units | 9.2 fF and 920 fF |
| res_small | res_xhigh_po_0p35 | 0.35 x 5 um | 4 segments, taps after 1 and 3, halves ABBA, a dummy bar at each end | 146.7 kohm |
| res_rb | res_xhigh_po_0p35 | 0.35 x 5 um | 18 segments (RB of the OTA plan, 90 um), taps after 6 and 14, halves interleaved about a centre dummy | 660 kohm |
| pnp_3x3 | pnp_05v5_W3p40L3p40 | 3.4 x 3.4 um emitter | E1 in the centre, E2 the eight around it, each in its own n-well base | emitter ratio 8 |

The drawn values are the hand calculations of the tests (tests/test_mim.py, tests/test_resistor.py, tests/test_pnp.py), which compare them with ngspice runs of the rendered netlists at tt.

A cascode stack unit stands on one diffusion as S, current gate, X, cascode gate, D, cascode gate, X, current gate, S, so each cascode sits in line with its current device. Elsewhere a unit is two fingers around a shared drain, with the sources outside and shared with the next unit. Every mirror row is symmetric about its centre, so each device keeps the row's centroid. A row can hold at most one device with an odd unit count, which takes the centre unit, so the 2:3:3 mirror draws 4, 6 and 6 units in each row. Every row ends in a dummy finger whose gate is on the bulk port and whose diffusion is on the common source. The dummies are listed in the template netlists.

## 5 Ports

Every port is labelled on metal in the top cell: on a metal3 strap for the MOS primitives and the PNP array, on metal4 (top plates) and metal3 (bottom plate) for the MiM array, on metal2 tracks and the p-tap ring's metal1 for the resistor string. Table 3 lists the ports of each primitive in the order of its netlist.

Table 3. Ports

| Primitive | Port | Net |
|---|---|---|
| differential pair | GA, GB | gates of A and B |
| | DA, DB | drains of A and B |
| | S | common source |
| | B | bulk, and the gates of the dummies |
| current mirror | G | common gate |
| | S | common source |
| | B | bulk, and the gates of the dummies |
| | D1, D2, D3 | drains in the order of the ratio (2:3 has D1 and D2) |
| cascode stack | G | gates of the current devices |
| | GC | gates of the cascodes |
| | S | common source |
| | XA, XB | the node between each current device and its cascode |
| | DA, DB | drains of the cascodes |
| | B | bulk, and the gates of the dummies |
| guard ring | the primitive's ports | a bulk renamed to the ring's net (VSS, VDD, or S where the well is tied to the source) |
| | VDD | the deep n-well ring's port, added after the primitive's ports |
| MiM array | C1, C2 | top plates, in the order of the ratio |
| | B | the common bottom plate |
| resistor string | A, B | the two ends |
| | T1, T2 | the taps, in the order of their segment counts |
| | SUB | the resistor body, tied through the p-tap ring |
| PNP array | E1 | emitter of the centre device |
| | E2 | emitters of the eight devices around it |
| | B | the bases |
| | C | the collector, the substrate through its p-tap |

## 6 Layout

Python writes build/tcl/CELL.tcl, and `magic -dnull -noconsole` with the kit's start-up file draws it from drawn layers into build/mag/CELL.mag and build/gds/CELL.gds. Fingers stand in rows on one diffusion strip. Sources and drains reach metal2 buses below the row on metal1, gates reach metal2 buses above it, and a tap strip above the gate buses carries the bulk. Metal3 straps at the right join each net's buses across rows and carry the port labels. PMOS rows sit in one n-well. A guard ring stands 1 um outside everything the primitive draws, straps included. Tap rings are 0.41 um wide, contacted and strapped in metal1 all round, and tied by metal to the strap of their port (the deep n-well ring carries its own VDD label). The deep n-well's n-well ring overlaps the deep n-well by 1.03 um inside and 0.4 um outside, with the n-tap ring in its middle. The poly contact lies within the gate's own length, so the rows draw gates of 0.33 um and longer (0.35 um and longer for pfet_01v8_lvt) and fingers of 0.29 um and wider. Magic warns that each dummy misses a terminal, because both its diffusions are on S, and joins them as LVS expects.

A row may break its diffusion: a gate named `|` in a row draws no poly and leaves a gap of its length between two diffusions, each with its own contacted region. The cascode pair of the OTA (eldgrain/primitives/cascode.py, `generate_pair`) uses it where its two cascodes' sources meet. A mirror may put a dummy unit at the centre of each row (`centre_dummy`), so that a row holds two odd unit counts, 2:3:3 among them, on one centroid, and a device may have a gate bus of its own (`own_gates`) that a block joins to the mirror's gate by one wire.

The OTA's top cell is one flat cell that eldgrain/blocks/ota_layout.py draws from the primitives, with the sizes read from build/size/ota.json. Its groups stand in three bands round a vertical channel of metal3 trunks, one for each net between groups, and each strap reaches its trunk by one metal4 line. doc/ota_layout.rst gives the floorplan, the checks and the extraction.

## 7 Geometric check

`python -m eldgrain.geometry CELL` reads build/gds/CELL.gds with klayout.db, build/ext/CELL.ext and build/intent/CELL.json. The extraction is a step of the package, `python -m eldgrain.build extract CELL --build build`, which `make` runs whenever the GDS changes. The step hashes build/gds/CELL.gds with Python's hashlib, has Magic read that GDS with `gds read` and extract it in an empty scratch folder, never from the .mag, and hashes the GDS again. Magic's `extract all` writes the .ext of every sub-cell as well, so only the cell's own .ext and its flat netlist come out of the scratch folder, as build/ext/CELL.ext and build/ext/CELL.spice. An extraction of a parent cell therefore leaves the files of its sub-cells as they were. The step then writes build/ext/CELL.sha256, two lines in the form of sha256sum, the digest and name of the GDS that Magic read and then those of the .ext that it wrote. One file of two lines is the plainer record, because it is written in one step once both digests are known and so cannot pair the GDS of one run with the .ext of another. The step first removes the cell's older .ext, netlist and digests. When the GDS changed during the read, or Magic leaves no .ext or no netlist for the cell, it keeps nothing, prints one line and exits 2. Every path in the Tcl that the project writes is braced, so a clone may stand under a folder whose name holds a blank, and a path that holds a brace or a backslash is refused.

The check takes each gate area (poly over diffusion) from the GDS and its nets from the extraction, and refuses an extraction that is not of the GDS it reads. The .ext must be named for the cell and name tech sky130A. Its digest file must give the digest and name of the GDS that the check reads on its first line, and the digest and name of the .ext that the check reads on its second. An .ext left beside a GDS written later therefore fails even where make's timestamps would keep them together, and so does an .ext that another extraction or an edit wrote over. A missing or garbled digest file fails, and the message says which of the two files differs from its record. The ports of the .ext must be the ports of the GDS, compared both ways. A text in the GDS is a port where Magic's `gds read` makes it one with the kit's start-up file. That is a text on a pin layer (purpose 16), or a text on the drawing or label layer of the same material that lies on a pin shape, edge included. Magic writes each port as a label over a pin box, so a plain label such as an internal net name is no port. A second text on a port's pin is a second name of that port. Magic writes one port line under one of the two names and joins the other to it with an equiv line, so a GDS port that the .ext joins to one of its ports passes. Every gate area must be named by exactly one MOS device, and every MOS device must stand on a gate area. The layers drawn at each device must agree with its model. An nfet_01v8 gate lies wholly in nsdm and touches no lvtn or n-well, and an nfet_01v8_lvt gate lies wholly in nsdm and lvtn and touches no n-well. A pfet_01v8 gate lies wholly in psdm and n-well and touches no lvtn, and a pfet_01v8_lvt gate lies wholly in psdm, lvtn and n-well. A res_xhigh_po body lies in urpm and not rpm, a res_high_po body the other way round, and the width in a resistor's model name is its body's narrow side. A PNP's emitter is the W by L rectangle of its model name. A model that the check does not list is refused, never passed over. The layer numbers are those of the kit's Magic GDS input. A group passes when its members' area-weighted gate centroids agree to less than one grid step (5 nm) in x and in y. Every row is checked as its own group as well as the whole array, because mirrored rows such as AABB over BBAA keep the array's centroid. A member without a gate area fails. A group also fails when one of its selector nets is a label that stands on two or more unconnected pieces (Magic then writes two nodes of one name), because a device on the floating piece cannot be told from one on the connected net. The report goes to build/geometry/CELL.txt, or to the file that `--out` names. A report path that is a folder or cannot be written stops the check with a one-line error and exit code 2.

The same command checks each guard ring that the intent names. A ring is closed when its merged shape on its layer (p-tap, n-tap or n-well) has one hole that holds every gate it guards. A ring is tied when drawn conductors alone (tap, licon, li1, mcon, metal and vias, traced with klayout.db) join it to the label of its port. The trace never passes through the substrate or a well, because Magic's extraction puts every p-tap on one substrate node and would show an untied ring as tied. A contact or via joins only what it lies inside, not what it merely touches, a licon on poly joins nothing, and shapes that meet at a corner point stay apart. The port's label must sit on one net only, so a second label of the same text on an unconnected piece does not tie a ring. An n-well ring is tied through an n-tap that lies on it. A ring is the innermost free hole that holds every device it guards, so nested rings and rings that share a wall are told apart. A device left in a bay of a shape whose other holes are closed, as a cut ring among shared walls, fails as `ring open`. Guards are gate areas and passive units alike, those of the named groups or, for `"all"`, every one of the cell. An entry with `"each": N` stands for one ring round each of the N devices it guards, numbered from the bottom row and from the left (`base_1` to `base_9`), and one hole cannot stand for two of them. N is a whole number of at least 1. When the entry guards another number of devices, the report adds a failing line named for the entry, so a device left out of the layout cannot take its rings with it unseen. Every hole of a p-tap, n-tap or n-well shape that holds a gate or a passive unit is a drawn ring, and a drawn ring that no intent entry takes fails as `not in intent`, so a cell whose intent lists no ring cannot pass with one drawn, passive cells included. The report ends with `ring: PASS (N of N rings)`, `ring: FAIL (K of N rings)` or, for a cell that draws and lists no ring, `ring: none drawn, none listed`. A failing line names `ring open`, `ring untied`, `device outside ring`, `ring shared with another entry`, `ring missing`, `ring ambiguous`, `not in intent` or `K devices guarded, intent names N`.

The MiM array, the resistor string and the PNP array have no gate area. Their units take their centres from their own layers: the MiM top plate (capm), the poly under the resistor marker, and the one emitter inside a PNP's marked n-well base. Every such shape must name exactly one device of the extraction, and every such device one shape. A member whose devices have no position fails with `has no position`. A net with two labels is matched under either. A selector may also name a whole model, with or without the kit prefix (`"model": "res_xhigh_po_0p35"`), where a block's resistor segments share their nets with MOS gates. The check reads a flat cell, such as the OTA's top, and refuses an extraction with subcells. Its code is the package eldgrain/geometry/: layout.py reads the GDS and the extraction, intent.py the intent, centroids.py and rings.py hold the two checks, report.py writes the report and checks.py runs them.

The rings of these cells are checked as any other, and the table below lists them. The check asks of each ring that its hole hold the positions named, so a collector ring is checked round its device's emitter, which lies inside the base.

| Cell               | Ring entry        | Layer | Port | Holds                          |
|--------------------|-------------------|-------|------|--------------------------------|
| res_small, res_rb  | guard             | p-tap | SUB  | every bar, dummies included    |
| pnp_3x3            | base_1 to 9       | n-tap | B    | one device's emitter           |
| pnp_3x3            | collector_1 to 9  | p-tap | C    | one device's emitter           |
| ota                | ring_string       | p-tap | VSS  | the string's segments          |

The MiM arrays draw no tap, diffusion or well, only metal3, metal4, via3 and the capm plate, so they hold no drawn ring and report `ring: none drawn, none listed`.

## 8 Sign-off rows

signoff/primitives.toml adds benches and rows of the library's own to the locked corners (tt, ss with resistors and capacitors high, ff with them low). They run on the extracted test cells. The MOS cells are extracted with `parasitics = "rc"`, so the rows see the resistance of the source and drain buses as well as the wiring capacitance. The MiM arrays, the resistor strings and the PNP array keep `"c"`, because Magic's resistance extraction needs a MOS device in the cell. Table 4 gives the systematic rows.

Table 4. Rows of the primitive library

| Row | Bench | Limit | Measures |
|---|---|---|---|
| pair_offset | benches/pair.sp | -50 to 50 uV | systematic input offset of each pair, 1 uA tail, drains held, from the current difference over the gm of a 1 mV step |
| mirror_ratio | benches/mirror.sp | -1 to 1 % | each output current against the drawn ratio, D1 diode-connected at 1 uA, outputs held at D1's voltage; the centred mirror with G1 tied to G |
| cascode_match | benches/cascode.sp | -1 to 1 % | stack B's current against stack A's, A diode-connected through its cascode at 1 uA, DB held at DA's voltage |
| resistor_taps | benches/resistor.sp | -1 to 1 mV | each tap of both strings with 1 V across A to B, against 1 - k/N volts for a tap after k of N segments |
| pnp_delta_vbe | benches/pnp.sp | -5 to 5 % | VBE of E1 less VBE of E2 at 1 uA into each, against (kT/q) ln 8 at the run's temperature |
| mim_ratio | benches/mim.sp | -1 to 1 % | C2 over C1 seen from the common bottom plate, wiring included, against the drawn ratio |

The mim_ratio row holds the ratio that a summing node on B sees. Every unit, C1 included, has the same stubs and the same piece of metal4 line, so that its wiring sees B in proportion to its unit count. C1's route to its trunk runs between two C2 guard lines, and over a C2 metal3 shield where C2 has 60 or more times C1's units. Release 0.1 drew the shield from 18 times, a threshold that no recorded run showed. tests/test_mim_shield.py now draws arrays of 2 um units with the shield forced on and off and runs benches/mim.sp on Magic's extraction at tt, 27 C. Table 5 gives its figures, which put the crossing between 1:48 and 1:76. Both test cells keep their routing (1:10 bare, 1:100 shielded), and a ratio near the threshold should be checked with the bench.

Table 5. Ratio error of the C1 route, shielded and bare (tests/test_mim_shield.py)

| Ratio | Shielded | Bare | Better |
|---|---|---|---|
| 1:12 | +2.27 % | +0.40 % | bare |
| 1:24 | +1.21 % | -0.08 % | bare |
| 1:48 | +0.77 % | -0.49 % | bare |
| 1:76 | +0.63 % | -0.96 % | shielded |

With the threshold at 18 the same test failed at 1:24 and 1:48, where the shield was drawn and lost. Before this routing the row read -2.5 % (1:10) and -13.5 % (1:100) at tt in `signoff sim signoff/primitives.toml mim` on commit 1f719ab. `signoff run signoff/primitives.toml` on dbcaba7 gave the worst figures of Table 4 as -10.0 uV (pair_offset, ss), 0.022 % (mirror_ratio, ss), -0.060 % (cascode_match, ss), 0.066 mV (resistor_taps, ss), 1.23 % (pnp_delta_vbe, ss) and 0.68 % (mim_ratio, ff). The review of release 0.1 found the three MOS rows at about 2e-6 uV and 1e-8 % with the capacitance-only extraction of that release, because a symmetric layout has no systematic error without wire resistance.

The systematic rows see the drawn netlist, the wire resistance of the MOS cells, and the wiring capacitance. They cannot see random mismatch, gradients across the die, stress, or well proximity, none of which the kit models in its netlists.

Random mismatch has rows of its own, on the OTA-size cells. Each run of benches/pair_mismatch.sp and benches/mirror_mismatch.sp is one draw of the kit's mismatch models, and signoff runs 30 fixed-seed draws at tt and takes the sigma. The kit gives each finger its own threshold offset, sw_mm_vth0 x mismatch_factor / sqrt(W L), with A_VT of 3.356 mV um for nfet_01v8 (times a length and width factor near 1.01) and 10.89 mV um for pfet_01v8_lvt. The Pelgrom figure of a pair's input offset is sqrt 2 times A_VT over the root of the drawn gate area of one device. A mirror output's ratio error is gm/ID times the root sum of the squares of the D1 and output threshold sigmas, with gm/ID from the operating point at 1 uA into D1 (23.6 /V for the NMOS mirror, 16.1 /V for the PMOS one, tt, 27 C). Each limit is 1.3 times the Pelgrom figure, the 99 % point of a 30-sample sigma. Table 6 gives the rows and their figures.

Table 6. Mismatch rows, 30 samples at tt

| Row | Cell | Drawn gate | Pelgrom figure | Limit | Schematic | Extracted |
|---|---|---|---|---|---|---|
| pair_n_offset_sigma | pair_n_ota | 8 x 5/10 um a device | 240 uV | 310 uV | 245 uV | 305 uV |
| pair_p_offset_sigma | pair_p_ota | 8 x 10/5 um a device | 770 uV | 1000 uV | 815 uV | 695 uV |
| mirror3_n_d2_sigma | mirror3_n_ota | D1 8, D2 12 x 8/4 um | 0.64 % | 0.85 % | 0.66 % | 0.59 % |
| mirror3_n_d3_sigma | mirror3_n_ota | D1 8, D3 12 x 8/4 um | 0.64 % | 0.85 % | 0.70 % | 0.61 % |
| mirror3_p_d2_sigma | mirror3_p_ota | D1 8, D2 12 x 3/2 um | 3.3 % | 4.3 % | 3.17 % | 2.60 % |
| mirror3_p_d3_sigma | mirror3_p_ota | D1 8, D3 12 x 3/2 um | 3.3 % | 4.3 % | 3.41 % | 3.45 % |

The schematic column is `signoff sim signoff/primitives.toml BENCH --schematic --samples 30` and the extracted column `signoff run signoff/primitives.toml`, both on dbcaba7. The two columns draw different samples, because the extracted netlist numbers its devices in another order. The extracted pair_n_ota figure lies at 1.27 times its Pelgrom figure, near its limit, by the draw of these seeds. tests/test_benches.py compares one draw of 30 pair_n_ota copies in one deck (seed 11) with the hand figure: 266 uV against 240 uV. The mismatch rows see only the kit's threshold mismatch per finger. They cannot see a layout gradient, which the geometric check's centroids cover, and the kit models no current-factor mismatch for these devices.



The guard-ring cells carry no bench. Their rows are DRC, LVS and the ring check.

Signoff plants each fault of the specification in a copy of the project, and `make geometry` must fail there. Table 7 lists them.

Table 7. Faults

| Fault | Patch | Changes | Fails with |
|---|---|---|---|
| abba_to_aabb | tests/faults/abba_to_aabb.patch | the differential-pair generator draws AABB, and BBAA in odd rows | `centroid off` |
| ring_segment | tests/faults/ring_segment.patch | the guard-ring generator leaves out one side of every ring | `ring open` |

signoff/ota.toml plants the same two patches and checks the OTA's top cell alone (`python -m eldgrain.geometry ota`), and plants the two faults of the specification in the OTA layout generator: tests/faults/m3_finger.patch ties the gate of one M3 finger to VSS, and tests/faults/node6_open.patch opens the node-6 wire to M3's gate. Table 7a lists the entries.

Table 7a. Faults of the OTA

| Entry | Patch | Must fail | Result |
|---|---|---|---|
| abba_to_aabb_ota | abba_to_aabb.patch | the geometric check on the OTA | caught, `centroid off` |
| ring_segment_ota | ring_segment.patch | the geometric check on the OTA | caught, `ring open` |
| m3_finger_lvs | m3_finger.patch | lvs | caught |
| m3_finger_sizing | m3_finger.patch | `make sizing-drawn`, which prints the drawn q | caught, q M3/M4 = 0.5833 |
| m3_finger_gain | m3_finger.patch | spec:dc_gain | missed: 58.9 dB at sf, -40 C against 55 dB, listed in signoff/pending |
| node6_saturation | node6_open.patch | spec:saturation | caught, 24 devices cut off at every point |
| node6_noise | node6_open.patch | spec:input_noise | caught |

tests/faults/node6_open.patch opens the one wire from node 6 to M3's own gate bus. The runs take no shunt option in [spice]: doc/ota_layout.rst, section 6, gives the shunt runs that moved the healthy OTA.

## 9 Sizing code

eldgrain/sizing.py holds the OTA's sizing code. It reproduces equations (14) and (15) of "A Self-Biased High Performance Folded Cascode CMOS Op-Amp" (Section 2), finds the q that maximises (15), and enforces constraint (9), beta6/beta1 at most 2/q - 1. It holds the OTA's design points by name and has three commands, which Table 8 lists. Each exits 0 on PASS and 1 on FAIL, and prints a one-line error and exits 2 where an input is missing, unreadable or garbled.

Table 8. Commands of the sizing code

| Command | Does |
|---|---|
| `python -m eldgrain.sizing write --point ota build/size/ota.json` | writes the named design point, every device's size and the string's taps, checked against the 2:3 unit fingers and constraint (9); `make` runs it for every point, and eldgrain/blocks/ota.py renders the point's netlist from it |
| `python -m eldgrain.sizing check NETLIST` | reads the drawn sizes back from a flat netlist and checks q, (9) and the matched partners, as below |
| `python -m eldgrain.sizing taps FOLDER` | reads the runs of the taps bench (`signoff sim signoff/ota.toml taps --schematic --at temp=-40,27,85`, FOLDER build/signoff/ota.sim.taps/spec/taps) and passes where the drawn taps give the greatest worst margin over the 15 points, and that margin is not negative |

A design point is a set of device sizes, string taps and q, held under a cell name in `POINTS` of eldgrain/sizing.py. The one template and the one layout generator draw every point as a cell of its own name. The core point is `ota`, and the front end's point will stand beside it. The sizes file names its point (`"point": "ota"`), and both block paths, `python -m eldgrain.build netlist CELL` and `layout CELL`, read build/size/CELL.json, refuse a file that names no point, an unknown point or another cell's point, rebuild the file through the sizing code, and refuse an entry that differs from its own named point, naming the entry. A second point therefore renders beside the core point, while a file edited by hand is still refused. The block list of the Makefile is the list of points. The layout generator draws each tail mirror as two rows round a dummy unit, which holds M4 and M10 at 12 fingers each, so a point grows its mirrors in W and L. The template and the generator draw one finger a device line and no series stack yet, so the sizing code refuses a point with a W or L outside the bins of Table 9a. signoff/pending lists the review's second point, with M4 at 18 fingers, as a miss.

`python -m eldgrain.sizing check NETLIST` reads the netlist as ngspice 45 reads an included file. It takes the one subcircuit named ota, or the one that `--cell NAME` names, and refuses a netlist with no such subcircuit, with two of them, or with a subcircuit defined inside it. A line outside that subcircuit counts for nothing, so a front-end deck that instances the OTA is checked as it stands, with the kit's `.lib`, its own `.include` lines and a `.control` block at its top level. The files that those lines name are not read. A `.lib` of one name, which opens a library section, and an `.endl` are refused, since ngspice reads such a section only where a `.lib` calls it. A newline alone ends a line, so a form feed or a Unicode line separator inside a comment leaves the rest of that line in the comment, and fields split at ASCII blanks, tabs, form feeds, vertical tabs and carriage returns alone, as ngspice splits them. A byte that is not UTF-8 is refused. Comment lines (`*`, `#`, `$` or `//` first) and in-line comments (`$` after a blank, tab or comma, `;`, `//`) are dropped before the `+` lines are joined, so a continuation after a comment line continues the card above the comment.

Inside the subcircuit the check reads the X lines of the kit models of Table 9a, and R and C lines. It refuses a kit model that the table does not list, such as `sky130_fd_pr__nmos_01v8` or `sky130_fd_pr__res_high_po_0p35`, since ngspice stops on it, finding no model or no subcircuit. It also refuses any other card, an instance of a subcircuit that is no kit device, a control line, and a card whose keyword begins with `.inc` or `.lib`, since ngspice 45 reads `.incl` and `.libr` as include lines too. Every multiplier on a device line counts (ngspice's m and the kit's mult), a line with nf other than 1 is refused, and so is a netlist that names a device twice.

W and L are read as plain numbers in um, as the template, Magic and signoff's extraction write them. The kit sets `.option scale=1.0u`, so ngspice reads `W=8u` as 8e-12 m and stops, finding no model for it, and the check refuses a value with a unit suffix. It also refuses a value that is not a plain decimal number of ASCII digits, such as `1_2`, `nan` or a figure in Arabic-Indic digits. A finger whose W or L lies outside the bins of its model is refused, as ngspice finds no model for it.

Table 9a gives the kit models that the check reads, with the smallest and largest L and W of each MOS model, and the nets and parameters of each passive as the kit's combined library defines its subcircuit, with ngspice's instance m. A finger outside its bins is refused, as ngspice finds no model for it, and so is a passive with another count of nets, a parameter its subcircuit does not take, or a value that is not a plain ASCII number. The smallest figures are the smallest lmin and wmin of the model's bins in the kit's bin files at tt, ss, ff, sf and fs. For nfet_01v8 and pfet_01v8_hvt those files start at W = 0.36 um, but the kit's combined library, which the benches include, bins them from 0.42 um, and ngspice finds no model for W = 0.40 um there. The table holds the larger figure. The largest figures are the combined library's lmax and wmax, and ngspice runs an nfet_01v8 of L = 20.2 um and stops at 20.21 um. tests/test_sizing.py reads both sets of files against the table.

Table 9a. Kit models that the sizing check reads

| Model | Smallest L (um) | Smallest W (um) | Largest L (um) | Largest W (um) | Nets and parameters |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.15 | 0.42 | 20.2 | 1010 | d g s b, W, L, m, mult |
| sky130_fd_pr__nfet_01v8_lvt | 0.15 | 0.42 | 20.2 | 1010 | d g s b, W, L, m, mult |
| sky130_fd_pr__pfet_01v8 | 0.15 | 0.42 | 20.2 | 1010 | d g s b, W, L, m, mult |
| sky130_fd_pr__pfet_01v8_lvt | 0.35 | 0.42 | 20.2 | 1010 | d g s b, W, L, m, mult |
| sky130_fd_pr__pfet_01v8_hvt | 0.15 | 0.42 | 20.2 | 1010 | d g s b, W, L, m, mult |
| sky130_fd_pr__res_xhigh_po_0p35, 0p69, 1p41, 2p85 and 5p73 | | | | | r0 r1 sub, L, mult, m |
| sky130_fd_pr__cap_mim_m3_1 | | | | | c0 c1, W, L, mult, m |

The kit's models stop at L = 20.2 um, so a longer device is drawn as a series stack of fingers, which the check reads as one finger of their W and summed L before it looks for the devices. Two fingers form a stack through a net that is a diffusion of those two alone and touches nothing else as DC current sees it. A port, node 0, a `.global` net, a gate or bulk, a third diffusion, a kit resistor or capacitor and an R line all touch the net, but a C line of extraction does not. A stack may hold three fingers or more, each with its drain and source in either order. Its fingers must share one model, gate, bulk, W, L and multiplier, and a chain of fingers that differ in any of them is an error that names the two fingers and what differs, so it never counts as one device of summed L. A stack keeps the count of its fingers, and the unit fingers of a tail and its mirror and the fingers of a matched partner are compared by W, the L of one finger and that count, because a stack is not one finger of its summed L to the kit's models. In an ngspice operating point at tt, 27 C, with VDS = 0.5 V and VGS from 0.55 to 0.7 V, two nfet_01v8 fingers of 8/6 in series carried 8.4 to 11.9 % less current than one finger of 8/12. Fingers closed in a loop through such nets are an error too. A stack whose two ends are one net is a dummy, and a stack on no role's gate counts once among the fingers of no role. Where the middle net touches anything else, each finger stands alone, so a finger on a role's gate with one diffusion on that net is an error.

The check finds each device by its gate and both diffusion nets, in either order, with the nets of Table 9 (those of eldgrain/blocks/ota.py). A device on the gate of some role that joins any other pair of nets is an error that names it, so a finger with one diffusion left open never counts. The check counts no finger whose drain and source are one net, as LVS drops such a device. Dummies have their gate on their bulk, which is no role's gate. A finger on no role's gate whose drain and source are two nets is no dummy, and the finding `fingers of no role` fails on it. The M3-finger fault draws such a finger, with its gate on VSS. A finger found for a device must be of the design's model. Net names are read without regard to case.

A line of m = 2 counts as two fingers of its W. The check holds the drawn q of both tails (M3 to M4 and M3a to M10) within 1 % of 2/3, and constraint (9) on both sides with the drawn q. Since the 2:3 ratio is drawn in unit fingers of one size, every finger of a tail and of its mirror must share one W and one L. It holds each matched partner to its device in the number of fingers, and in W and L finger by finger, with both sets of fingers put in order of size. A device or partner that the check does not find is an error.

Table 9. OTA nets that the sizing check reads

| Device | Gate | Diffusions | Held to |
|---|---|---|---|
| M1 | inp | tail_n and fold_p1 | constraint (9) |
| M2 | inn | tail_n and fold_p2 | M1 |
| M1a | inp | tail_p and fold_n1 | constraint (9) |
| M2a | inn | tail_p and fold_n2 | M1a |
| M3 | n6 | tail_n and VSS | q, unit finger of M4 |
| M4 | n6 | fold_n1 and VSS | q |
| M5 | n6 | fold_n2 and VSS | M4 |
| M6 | bias_n | fold_n1 and n6 | constraint (9) |
| M7 | bias_n | fold_n2 and OUT | M6 |
| M3a | n10 | tail_p and VDD | q, unit finger of M10 |
| M10 | n10 | fold_p1 and VDD | q |
| M11 | n10 | fold_p2 and VDD | M10 |
| M8 | bias_p | fold_p1 and n10 | constraint (9) |
| M9 | bias_p | fold_p2 and OUT | M8 |

`python -m eldgrain.sizing taps FOLDER` needs the whole grid of the plan, the five corners tt, ss, ff, sf and fs at -40, 27 and 85 C, each in the point folder that signoff names (`tt_temp_27.0` from `signoff sim`, `tt_temp_27` from `signoff run`). A missing point, a point outside the grid, a point given twice and a point folder without its command.log are errors. Every line of a log that holds `taps_` must read as one figure once its leading and trailing blanks are cut, with taps, temperatures and margins in ASCII digits. Its lines end at a newline alone, and a byte that is not UTF-8 is refused. The command refuses a margin that is not a plain finite number anywhere in the runs, such as `nan`, `5_0` or a figure in Arabic-Indic digits, so none is ranked. It also refuses a sweep that lacks a neighbour of the drawn taps, one segment up or down on either tap.

## 10 OTA schematic

The OTA's netlist is build/spice/ota.spice, one line for each finger, with ports VDD, VSS, INP, INN and OUT and no bias pin. It lists every dummy that the layout draws, with its nets, so that LVS compares their counts. signoff/ota.toml includes the locked limits and signs off the drawn top, build/gds/ota.gds, extracted with `parasitics = "c"` (doc/ota_layout.rst, section 5.1, gives the reason). Its benches are those of the plan's Table 9: op, ac, rejection, noise, offset, sat and slew. benches/sat.py is a command that reads the device names from the netlist that signoff gives it, in the subcircuit named ota, or in the one that `--cell NAME` names, so that a second design point drawn as its own cell is judged too. It counts a device as out of saturation where VDS falls below VDSAT plus 25 mV (one kT/q at 27 C) or where all its parallel fingers carry less than 1 % of the supply current, and it skips devices whose drain and source are one net. It finds series stacks as the sizing check does (section 9) and judges a stack of one model, gate and bulk as one device. The finger at a stack's source end runs in triode while the stack is saturated, so the stack is saturated where its finger at the drain end is, which is the finger of the greatest |VDS| less |VDSAT|. The cut-off rule reads the stack's current. Each finger of any other chain is judged alone. A printed value that is nan or inf, that is not a plain number of ASCII digits, that runs on to the next line, that is printed twice or that is missing stops the bench with a one-line error and exit code 2, so that signoff counts the run as failed, never as saturated. So does a byte that is not UTF-8 in the netlist, anywhere in it, or in ngspice's output. The bench reads the netlist's lines and fields as the sizing check does. Extraction writes a finger's drain and source in either order, so fingers are grouped, and the tails found, by their two diffusion nets in either order. The own row tail_p_headroom holds M3a's margin at ss and sf, -40 C.

The studies of the sizing issue are further benches in the same file, which no row reads, so `signoff run` leaves them out and `signoff sim signoff/ota.toml STUDY --schematic --at temp=-40,27,85` runs them: reference, noise_table, taps, startup, loop_gain and m3_fault. noise_table and taps find each device's role and the string's segments by their nets, so they also run on the extracted netlist (without `--schematic`). doc/ota_design.rst gives their figures with the runs that made them. The goal fom_mhz_pf_per_ma computes UGF x CL / supply current (MHz pF/mA, CL = 5 pF) from the run's lowest UGF and highest current, and doc/ota_design.rst, section 11, sets it beside the reference documents.

## 11 Folders

Table 10 gives the folders.

Table 10. Folders

| Folder | Contents |
|---|---|
| eldgrain/ | the package: cell table, generators, templates, the Magic Tcl writer, the sizing code; geometry/ for the geometric check; blocks/ for assembled blocks, their netlists and layouts |
| benches/ | ngspice decks that signoff runs on the extracted cells, and the commands that write their own decks (sat.py and the studies) |
| signoff/ | primitives.toml, ota.toml, the locked limits and the pending list |
| tests/ | pytest; cases/ for inputs written here, fixtures/ for files taken from elsewhere, faults/ for deliberate-bug patches |
| views/ | hand-over views, from release 0.3 |
| doc/ | the design review table, the release notes, the OTA's schematic datasheet and its layout datasheet |

## 12 Times

Table 11 gives the times of the README's test command on a clean clone, as `.ci/run` printed them, with an empty HOME and CI=true.

Table 11. Times of `make test`

| Commit | Cores | make test | pytest | Tests |
|---|---|---|---|---|
| 89c7846 | 8 | 759 s | 420 s | 926 passed |
| ca3aa1e | 8 | 582 s | 297 s | 1136 passed, 1 xfailed |

The times of 89c7846 include two hashes of the OTA's GDS in pure Tcl inside Magic, about 7 s in all. The extraction now hashes in Python, and 100 hashes of the 1.76 MB GDS of the clean clone of ca3aa1e took 1.27 ms each. Neither run was pinned to two cores, and section 2.1 gives `make` on two cores.
