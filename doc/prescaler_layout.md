# Prescaler layout

The injection-locked prescaler cqc_prescaler is drawn with the kit's PCells (sg13_lv_nmos, sg13_lv_pmos and cap_cmim) placed by one KLayout script at chosen coordinates.
Every device sits in a row whose source and drain contacts reach Metal2 tracks on one side and whose gates reach Metal2 tracks on the other.
Metal3 wires join a net's tracks between channels, and Metal4 is used only in the capacitors' via stacks.
Each row has a tap rail on its contacts' side, an ntap in the row's well for PMOS rows and a ptap for NMOS rows, and the mirror's rows share theirs in pairs.
A device of m units is drawn as fingers of its unit width, in PCells of at most 32 fingers that LVS merges back into one device.

## 1 Floorplan

The block is built in bands, listed here from the bottom up.

| band | devices | wells |
|------|---------|-------|
| current mirror | MD1, MD3, MD4 and the seven DAC sources MC0 to MC6 in four rows of 1 um by 1 um fingers, with the bias capacitor CD1 over them | one NWell on vdd |
| DAC bits | one column of MS, MW, MR, MV and MU for each bit, then MD2 and MD5 | NWell on vdd over the PMOS row |
| gating | capacitor switches of ap and bp on the left and of an and bn on the right, with the injection gating, power-down force and output buffer between them | NWell on vdd over the PMOS row |
| ring | stage A on the left and stage B as its mirror image on the right, the injectors MIA and MIB at mirrored places between the stage's NMOS pairs | NWell on vring over the ring's PMOS row |
| capacitors | one row above the ring, the capacitors of ap and bp on the left and those of an and bn on the right | none |

Each ring stage's four NMOS sources, its injector's drain and its tail keeper's drain meet on one Metal2 track under the stage, with an empty track between the tail and the stage's drains.
The two tails, the two injector gates and the tracks of the injection gating are mirror images of each other about the ring's centre.
A stage's two nodes run in pairs through the ring's channels, one empty track apart, and leave the ring in opposite directions towards their capacitors, so that ap and an do not run side by side over the long tracks.

## 2 Ports

Every port of the schematic's subcircuit carries a label on metal in the top cell, as listed below.

| port | direction | label |
|------|-----------|-------|
| vdd | supply | Metal3 spine on the left edge, joining every vdd rail |
| vss | supply | Metal3 spine on the left edge, joining every vss rail |
| pd | input | Metal2, gating channel |
| inj, injb | input | Metal2, gating channel |
| inj_en | input | Metal2, gating channel |
| mode | input | Metal2, DAC bits' gate channel |
| cap0, cap1 | input | Metal2, gating channel, left end |
| cur0 to cur6 | input | Metal2, DAC bits' gate channel, one in each column |
| ipre | inout | Metal2, DAC bits' source channel |
| out | output | Metal2, gating channel, at the buffer |

## 3 Checks

The prescaler's configuration gave the results below in its whole sign-off run (`signoff run signoff/prescaler.toml -j 2` at commit bb15046, verdict SIGNOFF PASS).

| check | result as printed |
|-------|-------------------|
| drc | PASS, 1 of 1 items passed, no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | PASS, 116 devices and 18 ports match |
| pex | PASS, 506.4 fF and 0 resistors of wiring |
| lef | N/A, no block is handed over with a LEF |
| spec | PASS, prescaler_lock_drawn 10 % (at least 5) at ff, 3 values from 10 to 16 |
| faults | PASS, 1 of 1 items passed |

LVS compares the layout with the xschem netlist as it is, since the schematic holds no wire-load capacitors: the extraction gives the wiring.

The layout fault draws each node's 46 fF capacitor on the cap0 switch and its 23 fF capacitor on the cap1 switch, and LVS catches it by the capacitors' sizes (the same run).

## 4 Extracted figures

All figures of this section are from the extracted layout of commit bb15046 (the netlist that `signoff sim signoff/customquadclock.toml prescaler` extracted), with capacitance only.
The block's bounding box is 94.65 um by 67.58 um, 6397 um2, which the lvs check also gives as cqc_prescaler.area_um2 (6396.9 um2).

The two tails and the injectors' gates, the injecting input, set the injection efficiency.
Their wiring, which the prescaler bench prints at every corner as wiring_NET_ff, and the tails' diffusion are listed below.
Wiring is the sum of the extracted capacitors on the net, to every other net, and the diffusion is what the devices' source and drain areas add through the models.

| net | wiring | diffusion area | diffusion perimeter |
|-----|--------|----------------|---------------------|
| tail_a | 2.33 fF | 1.80 um2 | 14.74 um |
| tail_b | 2.30 fF | 1.80 um2 | 14.74 um |
| gate_a | 3.46 fF | | |
| gate_b | 3.98 fF | | |

Of each tail's wiring, 0.83 to 0.85 fF couples to the stage's node whose track runs nearest (an or bn), 0.71 fF goes to vss and 0.51 to 0.53 fF to the stage's other node.

## 5 The schematic's wire loads and fixed capacitors

The first schematic carried ten wire-load estimates (CW0 to CW9, the kit's cparasitic) and a fixed 4 um by 4 um MIM capacitor on each ring node (CF0 to CF3).
The extraction gives much more wiring on the ring than was estimated, as listed below (the extracted layout of commit bb15046).

| capacitor | net | first schematic's estimate | extracted wiring |
|-----------|-----|----------------------------|------------------|
| CW0 | ap | 2 fF | 21.67 fF |
| CW1 | an | 2 fF | 22.39 fF |
| CW2 | bp | 2 fF | 15.39 fF |
| CW3 | bn | 2 fF | 16.00 fF |
| CW4 | gate_a | 1 fF | 3.46 fF |
| CW5 | gate_b | 1 fF | 3.98 fF |
| CW6 | tail_a | 0.5 fF | 2.33 fF |
| CW7 | tail_b | 0.5 fF | 2.30 fF |
| CW8 | vring | 5 fF | 84.15 fF |
| CW9 | out | 10 fF | 3.42 fF inside the block |

The ring's nodes carry eight to eleven times the estimate, mostly the tracks to their capacitors and the Metal3 wires down to the buffer and the force devices, and ap and an carry more than bp and bn because only stage A drives the buffer and its dummy.
With the fixed capacitors still drawn, that wiring slowed the extracted ring by about one step of the capacitor DAC, so that it centred at the fastest capacitor code at tt and ss (failure note "the extracted ring took the fastest capacitor code").
The fixed capacitors and the wire-load estimates are now gone from the schematic and the layout, and the ring's own wiring takes the fixed capacitors' place.
CW9 stood for the wire from out to the feedback select and the sampler, outside this block, so the prescaler benches load out with 10 fF next to the extracted netlist, and the core keeps its own 8 fF estimate on that net.

## 6 Lock range

Both configurations simulate the extraction: prescaler_drawn in the prescaler's own, and the prescaler bench, the model bench's and the loop bench's block runs and the loop bench's transistor runs in the loop's.
The figures below are from the extracted layout, where the specification's limit is at least 5 % on the smaller side of each mode.

| corner | 384 MHz centre (cap, code) | 384 MHz lock, low / high | 576 MHz centre (cap, code) | 576 MHz lock, low / high | prescaler power at 576 MHz | DAC slope, first 30 ns | CPU of prescaler_drawn / prescaler |
|--------|----------------------------|--------------------------|----------------------------|--------------------------|----------------------------|------------------------|------------------------------------|
| tt | 1, 36 | 12 / 15 % | 1, 39 | 14 / 21 % | 175 uW | 0.79 % | 400 s / 591 s |
| ss | 1, 48 | 16 / 25 % | 1, 76 | 25 / 23 % | 170 uW | 0.68 % | 583 s / 575 s |
| ff | 2, 64 | 10 / 15 % | 2, 68 | 12 / 21 % | 223 uW | 0.59 % | 402 s / 423 s |

The centres and lock ranges are from prescaler_drawn in the sign-off run of section 3, and the prescaler bench's development runs under `signoff sim signoff/customquadclock.toml prescaler` at commit bb15046 gave the same codes and edges, with the power and the DAC slope.
The DAC slope is the slope of the free-running frequency a code at the centred code, where each frequency is the mean period over the output edges of the first 30 ns of a run, before the ring's supply settles; it is not the settled step of one code.
The edges are found in steps of 1 %, and an edge that still locks at 25 % is given as 25 %.
Every centre lies in the middle half of the current DAC (codes 32 to 96), and every corner keeps a capacitor code in reserve on each side of its centre.
At tt the prescaler bench's CPU in this table holds its second run on the schematic (section 7), which the bench now makes only with `--twin`.

## 7 Schematic against extraction

With `--twin` the prescaler bench at tt also centres the schematic netlist, which now holds no wire loads, and measures its lock range, so that the two stand side by side (the prescaler bench's development run under `signoff sim` at commit bb15046).
CI runs the bench without it, and `make prescaler-twin` runs the comparison, as `python3 -m cqc.benches.prescaler --corner tt --extracted NETLIST --twin` with NETLIST the cell's netlist written by `signoff extract signoff/prescaler.toml cqc_prescaler`.

| netlist | 384 MHz centre (cap, code) | 384 MHz lock, low / high | 576 MHz centre (cap, code) | 576 MHz lock, low / high |
|---------|----------------------------|--------------------------|----------------------------|--------------------------|
| schematic | 2, 38 | 11 / 16 % | 2, 41 | 13 / 22 % |
| extracted layout | 1, 36 | 12 / 15 % | 1, 39 | 14 / 21 % |

The extraction's ring wiring, 15 to 22 fF a node, takes the place of one capacitor step (23 fF), so the extracted ring centres one capacitor code faster at nearly the same current code.
The lock range moves by at most 1 % on either side, since the centring puts nearly the same capacitance on each ring node in both netlists, and each tail's extracted wiring (2.3 fF) comes on top of its devices' diffusion (1.80 um2 and 14.74 um).

## 8 Build

`make layout` writes the GDS under build/layout, and `make layout-png` redraws the picture below from the GDS with KLayout and the kit's layer colours.
The script stops with an error when two nets would share a track, when a track has a single connection, when two gate stubs of facing rows come too close and when two Metal3 wires of different nets would meet.

![Prescaler layout](img/prescaler_layout.png)
