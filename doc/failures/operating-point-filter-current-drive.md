# Model bench: the filter's admittance deck had no operating point

The model bench takes the loop filter's R, C1 and C2 from its admittance at 1 MHz and 1 GHz (`filter_figures` in `cqc.benches.blocks`).
Its deck drove vctrl with an AC current source.
The run of that deck at ss, 1.14 V and -40 C on 2026-12-24 (the same work tree as in the failure note "no operating point of the prescaler's session decks at ss, 1.14 V and -40 C") logged a singular matrix at nodes vctrl and xfilter.plate, failed gmin stepping, and ran from ngspice's transient operating point.

Cause: the filter is R in series with C1, beside C2, from vctrl to ground, so with a current source as the only other element neither vctrl nor the plate has a DC path, and the DC matrix is singular at any corner.
The AC figures were still right, because the admittance does not depend on the bias of linear elements, which is why the deck's figures had never looked wrong.

Fix: the deck drives vctrl with an AC voltage source of 1 V, and the admittance is the current that the source delivers, -i(vprobe).
At tt it gives the same 12.98 kOhm, 46.2 pF and 3.85 pF as the current drive in CI run 7b57ab3 (block runs of the acquisition runs of 2026-12-24), and the deck now reaches a true operating point at every combination.
