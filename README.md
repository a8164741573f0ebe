# customquadclock

customquadclock is a quadrature clock generator for the quarter-rate serializer of a 2.304 Gb/s serial-link transmitter, on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C).
From a 48 MHz reference it delivers four phases (0, 90, 180 and 270 degrees) at 384 MHz (N = 8) or 576 MHz (N = 12).
It is an integer-N charge-pump PLL whose feedback prescaler is an injection-locked two-stage ring that divides by 2, followed by a TSPC divider by 4 or 6.
A sampler compares the prescaler's phase with the injecting edge, so that background logic can keep the prescaler centred while temperature drifts.

## 1 Block diagram

```
 ref 48 MHz --->[ PFD ]--up/dn-->[ CP ]-->[ LF ]--vctrl-->[ VCO: V-I, 4-stage ring, 16 bands ]--> 4 x D2S --> clk0/90/180/270
            fb ^                   ^ mode, trim, force                 | stage 1 (inj, injb)   | stage 3
               |                                                       v                       v
          [ TSPC /4 or /6 ]<--[ feedback select ]<--[ prescaler /2 (ILFD, DACs) ]     [ TSPC /2 bypass ]
                               [  (2 x mux2)    ]<-----------------------------------------------+
          [ monitor /4 ]<------[                ]      prescaler out --> [ sampler: early, late ] (retimed to ref)
```

The leaves are xschem schematics in `xschem/`, and the levels above them are hand SPICE in `spice/` (`cqc_vco`, `cqc_core`).
Benches are Python command benches in `cqc/benches/`, which write plain ngspice decks, and development decks in `benches/dev/`.

## 2 Results

The table gives each row of the specification with the figure of a named run. Every figure comes from schematics (no block is drawn yet), at the corner named, and the pending list in `signoff/pending` holds each row that is not met or not measured yet.

| row | limit | figure | run |
|-----|-------|--------|-----|
| lock_typical (loop lock error, last 20 cycles) | at most 100 ps | 55.5 ps | loop bench, tt, schematic |
| power (576 MHz, serializer loads excluded) | at most 10 mW | 2.05 mW | loop bench, tt, schematic |
| reference_spur (stretch) | at most -40 dBc | -77 dBc, estimated from vctrl ripple | loop bench, tt, schematic |
| range_low (lowest band at 0.30 V) | at most 370 MHz | 186 / 161 / 224 MHz | vco bench, tt / ss / ff, schematic |
| range_high (highest band at vdd - 0.30 V) | at least 590 MHz | 870 / 664 / 1098 MHz | vco bench, tt / ss / ff, schematic |
| band_overlap | at least 3 % | 22.5 / 17.9 / 28.6 % | vco bench, tt / ss / ff, schematic |
| prescaler_lock_384 (smaller side) | at least 5 % | 11 / 21 / 9 % | prescaler bench, tt / ss / ff, schematic |
| prescaler_lock_576 (smaller side) | at least 5 % | 12 / 18 % (ff not measured) | prescaler bench, tt / ss, schematic |
| quadrature_error (mismatch, five seeds) | at most 4 deg | 1.1 to 1.8 deg | buffer bench, tt, schematic |
| bandwidth, jitter, temperature ramp, model agreement | see the specification | not measured | the model is not built yet |
| logic and flow rows | see the specification | not measured | the logic is not built yet |

The ff figures of the vco bench come from a run made before the last change of the V-I converter, and those of the prescaler bench from its own runs by hand. The sign-off run of CI measures every row again at each corner.

## 3 Set-up

Two commands on a fresh machine, from the repository's root:

| command | what it does |
|---------|--------------|
| `make lock` | installs the Python packages, netlists every leaf from its schematic, runs the whole transistor loop at the typical corner, prints its figures and writes `doc/img/lock_transient.png` |
| `make test` | netlists every leaf, runs pytest, then `signoff run` whole on each configuration in `signoff/` (what `.ci/run` calls) |

The project needs these tools on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace.
`signoff run` prints one verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is listed in `signoff/pending`, which `make test` prints.
A missing tool or kit stops `make` with an error.

## 4 Documents

| document | contents |
|----------|----------|
| `doc/design_review.rst` | the review of the plan: failing cases, fixes and the runs that cover them |
| `doc/loop_bringup.md` | the order in which behavioural blocks were replaced by transistors |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
