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

The prescaler's configuration gave the results below in its whole sign-off run (`signoff run signoff/prescaler.toml -j 2` at commit ba60919, verdict SIGNOFF PASS), and its drawn checks gave the same after the script's clean-up (`--only drawn,faults,lock` at commit 63257c7, whose GDS has the same geometry).

| check | result as printed |
|-------|-------------------|
| drc | PASS, 1 of 1 items passed, no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | PASS, 120 devices and 18 ports match |
| pex | PASS, 505.8 fF and 0 resistors of wiring |
| lef | N/A, no block is handed over with a LEF |
| spec | PASS, prescaler_lock_drawn 11 % (at least 5) at ff, 3 values from 11 to 14 |
| faults | PASS, 1 of 1 items passed |

The schematic for LVS is the xschem netlist without its ten wire-load capacitors (CW0 to CW9, the kit's cparasitic), which `make layout` writes next to the GDS.
The extraction gives the wiring that those capacitors stood for, and LVS would otherwise find ten devices that the layout does not hold.
The xschem schematic keeps them, because the loop's configuration still simulates the schematic.

The layout fault draws each node's 46 fF capacitor on the cap0 switch and its 23 fF capacitor on the cap1 switch, and LVS catches it by the capacitors' sizes (`signoff run signoff/prescaler.toml --only faults`).

## 4 Extracted figures

All figures of this section are from the extracted layout of commit bce7673 (`signoff extract signoff/prescaler.toml cqc_prescaler`), with capacitance only, and the layout of later commits has the same geometry.
The block's bounding box is 95.03 um by 67.58 um, 6423 um2, which the lvs check also gives as cqc_prescaler.area_um2 (6422.6 um2).

The two tails, whose capacitance sets the injection efficiency, carry the wiring and diffusion below.
Wiring is the sum of the extracted capacitors on the net, to every other net, and the diffusion is what the devices' source and drain areas add through the models.

| net | wiring | diffusion area | diffusion perimeter |
|-----|--------|----------------|---------------------|
| tail_a | 2.33 fF | 1.80 um2 | 14.74 um |
| tail_b | 2.30 fF | 1.80 um2 | 14.74 um |

Of each tail's wiring, 0.83 to 0.85 fF couples to the stage's node whose track runs nearest (an or bn), 0.71 fF goes to vss and 0.51 to 0.53 fF to the stage's other node.

## 5 Wire loads of the schematic

The schematic's wire-load estimates and the wiring that the extraction gives on the same nets compare as follows.

| capacitor | net | schematic estimate | extracted wiring |
|-----------|-----|--------------------|------------------|
| CW0 | ap | 2 fF | 24.41 fF |
| CW1 | an | 2 fF | 25.39 fF |
| CW2 | bp | 2 fF | 18.31 fF |
| CW3 | bn | 2 fF | 19.04 fF |
| CW4 | gate_a | 1 fF | 3.53 fF |
| CW5 | gate_b | 1 fF | 4.02 fF |
| CW6 | tail_a | 0.5 fF | 2.33 fF |
| CW7 | tail_b | 0.5 fF | 2.30 fF |
| CW8 | vring | 5 fF | 81.17 fF |
| CW9 | out | 10 fF | 3.62 fF inside the block |

The ring's nodes carry ten times the estimate, mostly the tracks to their capacitors and the Metal3 wires down to the buffer and the force devices, and ap and an carry more than bp and bn because only stage A drives the buffer and its dummy.
CW9 stands for the wire from out to the feedback select and the sampler, outside this block, so the drawn bench loads out with the same 10 fF next to the extracted netlist.

## 6 Lock range

The bench prescaler_drawn centres the extracted prescaler at each mode's input and measures the lock range about it, with the schematics of the bias and the D2S buffers around it.
The figures below are from the extracted layout in the whole sign-off run at commit ba60919 (`signoff run signoff/prescaler.toml -j 2`), where the specification's limit is at least 5 % on the smaller side of the worse mode.

| corner | 384 MHz centre (cap, code) | 384 MHz lock, low / high | 576 MHz centre (cap, code) | 576 MHz lock, low / high | lock_min_pct | CPU |
|--------|----------------------------|--------------------------|----------------------------|--------------------------|--------------|-----|
| tt | 0, 52 | 12 / 18 % | 0, 58 | 15 / 24 % | 12 % | 621 s |
| ss | 0, 67 | 18 / 25 % | 0, 87 | 25 / 14 % | 14 % | 492 s |
| ff | 1, 70 | 11 / 14 % | 1, 75 | 13 / 21 % | 11 % | 341 s |

The edges are found in steps of 1 %, and an edge that still locks at 25 % is given as 25 %.
Every centre lies in the middle half of the current DAC (codes 32 to 96).
At tt and ss the centre takes the fastest capacitor code, which leaves no faster one in reserve there.
At tt the bench takes 621 s of CPU, since each mode's centring needs two lock searches on the extracted netlist.

## 7 Build

`make layout` writes the GDS and the LVS netlist under build/layout, and `make layout-png` redraws the picture below from the GDS with KLayout and the kit's layer colours.
The script stops with an error when two nets would share a track, when a track has a single connection, when two gate stubs of facing rows come too close and when two Metal3 wires of different nets would meet.

![Prescaler layout](img/prescaler_layout.png)
