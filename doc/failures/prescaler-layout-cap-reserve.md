# cqc_prescaler layout: the extracted ring took the fastest capacitor code

With the ring's wiring extracted, each ring node carried 18 to 25 fF of wire against the schematic's estimate of 2 fF, about one step of the capacitor DAC (23 fF).
The extracted prescaler then centred one capacitor code slower than its schematic: at the fastest code, 0, at tt and ss (current codes 52 to 87), and at code 1 at ff (prescaler_drawn bench in the fourth sign-off run of CI, commit 87aa7df).
At tt and ss no faster capacitor code was left in reserve.

Each ring node's fixed 4 um by 4 um MIM capacitor (CF0 to CF3, about 24 fF) stood for the part of the node's load that was neither device nor trim.
The drawn wiring now gives that load, so the four fixed capacitors are gone from the schematic and the layout, and with them the schematic's ten wire-load estimates, whose wiring the extraction gives.
The wire from out to the feedback select and the sampler lies outside the block: the prescaler bench loads out with 10 fF beside the extraction, and the core has its own 8 fF estimate on that net.

The extracted prescaler now centres at capacitor code 1 at tt and ss and 2 at ff, as the schematic with its fixed capacitors did, with current codes 36 to 76 and a lock range of 10 to 25 % on either side (prescaler bench on the extracted layout under `signoff sim signoff/customquadclock.toml prescaler`, development run of this revision).
