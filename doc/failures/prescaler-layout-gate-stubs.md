# cqc_prescaler layout: Metal1 space between gate stubs of facing rows

After the gating channel's tracks were reordered to keep ap and an apart, DRC found two M1.b errors (Metal1 space, 0.18 um) in the gating rows (`signoff run signoff/prescaler.toml --only drc,lvs`, second layout).
The gate stub of MODN rose from below to the an track while the gate stub of MFB came down to the pdb track beneath it, 0.385 um apart in x, so each stub ran past the other's 0.29 um landing pad with 0.16 um to spare.
Within one row every stub starts at the same edge and a finger pitch of 0.51 um keeps them apart, but stubs of the two rows of a shared channel overlap in height whenever the NMOS net's track lies above the PMOS net's.

The script now stops when two gate stubs of different nets from the two rows come within 0.41 um in x and overlap in height, and the gap between MXAP and MPDP was cut from 0.6 to 0.25 um, which moves MFB 0.35 um away from MODN.
