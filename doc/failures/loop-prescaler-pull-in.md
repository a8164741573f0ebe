# Loop bench: 384 MHz prescaler still pulling in at the snapshot

The first pre-run of the 384 MHz transistor run was 45 ns and then 60 ns long, with vctrl held at the lock point and the prescaler at its centred code 28 (`cqc.benches.loop --stage loop`, tt, `build/run/loop/tt2/mode0_pre1`).
At the snapshot the prescaler output ran 0.46 % slow of half the VCO frequency, so the bench stopped on its lock check before the second pre-run.
Its edge crept towards its locked phase by 84, 83, 59, 37, 18, 13, 10 and 7 ps in successive output cycles, a time constant of about 20 ns, and the remaining 20 ps would have moved fb within the quiet cycles.
The first pre-run at 384 MHz is now 100 ns long, which leaves about 2 ps of the pull-in, and the 576 MHz one stays at 60 ns.
