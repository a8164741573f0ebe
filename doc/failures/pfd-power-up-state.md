# cqc_pfd: operating point with up set

The first version of the PFD's own flip-flops stored the state on qn, pulled low by an NMOS set stack.
Its operating point at tt came up with qn_u at 0 V and up at 1.2 V, a legal state of the latch, so the first reference edge only set dn and reset both (development deck of the PFD alone, tt, before the fix).
The pfd bench hides this in its first cycle, but the noise estimate's reset-pulse deck times up's first rising edge in a 5 ns run and would have failed.

Fix: the state is stored on q, low in the reset state and set by a PMOS stack from the inverted clock, so every node starts near the solver's first guess of the reset state.
The operating point now comes up with up and dn low at tt, ss, ff and the four crossings (operating point of the PFD alone with pd, ref and fb low, commit ddc485f), and the reset-pulse deck (`cqc.noise.reset_pulse`, called alone at commit ddc485f) gives 333, 468 and 241 ps at tt, ss and ff.
