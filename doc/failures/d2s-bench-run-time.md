# buffer bench: 113 to 213 s of CPU a sample

One mismatch sample of the buffer bench took 113 to 213 s of CPU against a budget of 30 s, and 20 samples are run at each of three corners (cqc/benches/buffer.py before this change, tt, ss and ff). The same bench gave 66 to 98 s a sample on seeds 1 and 2 at tt, ss and ff, with the cold operating point mended (see the note on the ff operating point).
The measured run took most of it. Each mode ran 24.5 periods at 200 steps a period, and ngspice held its maximum step throughout (4908 points at 384 MHz, about 3.5 Newton iterations a point). The band search added six probe runs.
The 200 steps were needed only because edges were placed by linear interpolation between samples. Thinning a 400-step run to 100 steps moved the worst spacing by up to 0.09 degrees, and to 50 steps by 0.65 degrees (tt, seeds 7 and 8). The integration itself was good at 100 steps, since a cubic spline through the same thinned samples stayed within 0.03 degrees.
Linear crossings also made the spacing wander by 0.04 degrees from cycle to cycle, so the worst of 20 periods partly measured the grid. With the spline, successive periods agree within 0.001 degrees at tt and ff, and no alternation from the bypass divider's load shows.
The old judgement also dropped a judged period whenever an edge of another phase fell just outside its trimmed edge list. With 20 periods this went unseen, and with 2 periods it left none.

The bench now places edges on a cubic spline, runs each mode for 4.5 ns of settling and 4.25 periods at a 17 ps step, and judges the two periods that end one period before the last clk0 edge. Every phase keeps all its edges.
The search takes four probe runs, two on each mode's start band (the corner's nominal nearest band), and one more for each mode whose band moves. A mode that lands more than 0.5 % off its target is run once more along its Kvco. The decks also gained a 10 GOhm shunt (see the note on the ff operating point).
Against the old bench on the same seeds, the measured run and judgement read within 0.05 degrees and 0.02 % (see the table, made with the VCO before its revised V-I converter).
A sample now takes 21 to 27 s of CPU at tt (median 22 s), 22 to 32 s at ss (median 24 s) and 23 to 33 s at ff (median 27 s), with 9 to 12 processes sharing the 8 cores, under signoff (`signoff sim build/buffer/config.toml buffer --corner tt,ss,ff --samples 20`, schematic).

The following table compares the worst spacing and duty error of the two modes on the same seeds (schematic, with other benches loading the 8 cores to 9 to 12 processes).

| corner | seed | old bench, deg / % | new bench, deg / % | old CPU | new CPU |
|--------|------|--------------------|--------------------|---------|---------|
| tt     | 1    | 1.126 / 0.764      | 1.102 / 0.763      | 71 s    | 24 s    |
| tt     | 2    | 1.580 / 1.245      | 1.572 / 1.240      | 66 s    | 20 s    |
| ss     | 1    | 1.143 / 0.839      | 1.134 / 0.837      | 71 s    | 17 s    |
| ss     | 2    | 1.947 / 1.112      | 1.940 / 1.110      | 65 s    | 20 s    |
| ff     | 1    | 1.116 / 0.900      | 1.128 / 0.888      | 81 s    | 23 s    |
| ff     | 2    | 1.328 / 1.222      | 1.359 / 1.224      | 98 s    | 25 s    |
