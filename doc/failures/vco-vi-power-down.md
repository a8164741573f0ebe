# cqc_vco_vi: transconductor on in power-down

The V-I converter drew 27 uA with pd set (cqc/benches/standby.py with each block on its own supply branch, tt, schematic).
pd turned the legs, the references and the headers off, but the transconductor M3 follows vctrl, which the filter holds at its last level, so M2 and M3 kept a current set by vctrl and R1. The start-up PMOS M74, with its gate on vss, also kept feeding its drain node, which M75 holds low in pd.

A long NMOS (0.3 um / 1 um) now pulls vctrl low in pd, so the filter discharges and M3 is off, and M74's gate takes pd, which is low in operation.
When pd falls, the pump's force restores vctrl during the sequencer's 1024 reset cycles (21.3 us). vctrl is within 1 mV of its level 2.5 to 7.1 us after release and vbp 7.3 to 11.2 us after release at tt, ss, ff, ss_cold and ff_hot (benches/dev/pd_release.sp).
The converter then draws 0.15 uA at tt, the leakage of its wide devices, and 11.5 uA at ff_hot.
