# cqc_pfd and cqc_cp: static offset of 6 to 24 ps at zero error

With the kit flip-flops, the delay cell and the pump of commit 867d8a3, the pfd bench gave a static offset of 5.9, 22.2 and -7.0 ps at tt, ss and ff, and 23.9, 3.5, 24.5 and -11.8 ps at ss_cold, ff_hot, ss_bcs and ff_wcs.
The pump's current mismatch over the overlap (0.4 to 0.9 %) was worth only about -3 ps of it.

Cause, found with `benches/dev/pfd_offset.py` on that commit (schematic):

1. With dump held at vdd/2 the two sides still delivered unequal charge for equal pulses, worth 7.1, 18.5 and -3.2 ps at tt, ss and ff.
   The PMOS steering pair, on by only about 0.15 V with its sources at pdrain, times its charge at the feet of the up and upb rising edges, and with the old complement path through a pass gate the up pulse was 8 and 11 ps shorter between those feet than at vdd/2 at tt and ss (development run of the pfd bench's deck with the drives saved, commit 867d8a3).
   Each switching also leaves charge on pdrain (82 fF of uncascoded source drains), which drains into vctrl over a few hundred ps and goes to dump if the pulse ends first.
2. The dump buffer sat 0.42 mV and 1.82 mV below vctrl at tt and ss, which moves about 70 to 85 fF times that offset into vctrl once a cycle, worth 1.6 and 6.8 ps (failure note on the dump buffer's mirror cascodes).

Fix: the PFD's own flip-flops drive each pair from q and qn through equal chains with cross-coupled middle nodes, the up sources are drawn in two fingers, all four steering switches are 12 um wide, and the dump buffer's mirrors run at matched drain voltages.
Stronger final drivers (twice the 2 / 4 um) were tried first and moved ss_cold to -10.8 ps, since faster edges leave less charge on pdrain and expose the remaining injection of the wider PMOS pair, so the drivers were kept at 2 / 4 um and the NMOS switches widened to match (development runs of the pfd bench's deck, before the fix).
The pfd bench now gives -2.73 to 0.82 ps at the sign-off corners and the crossings (PFD and pump near lock, section 6, commit ddc485f).
