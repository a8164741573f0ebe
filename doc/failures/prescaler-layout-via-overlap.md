# cqc_prescaler layout: overlapping Via1 in the shared gate channels

The first GDS of the layout script failed DRC with nine V1.a errors (Via1 width) in the DAC bits and in the gating rows, all on a gate track that an NMOS and a PMOS row share (`signoff run signoff/prescaler.toml --only drc,lvs`, first layout).
In each case an NMOS gate stub and a PMOS gate stub of the same net landed on the track 30 to 75 nm apart, because the two rows' devices of one column are not centred on the same x.
Each stub drew its own Via1, and the two merged into one cut wider than 0.19 um. LVS passed, since both cuts are on one net.

A stub that lands within 0.5 um of a landing of its own net now shares that Via1, joined to it by a Metal1 pad, and a landing of another net that close stops the script with an error.
