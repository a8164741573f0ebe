cqc_tspc development deck: count from every start state in both modes
* ----------------------------------------------------------------------------
* tspc_states.sp   Loop divider started in each of its eight states
* ----------------------------------------------------------------------------
.include $ROOT/build/xschem/cqc_tspc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies, mode and clocks
* ----------------------------------------------------------------------------
vdd     vdd    0  {vdd}
vhalf   half   0  {vdd/2}
vmode   mode1  0  {vdd}

* Both clocks start high, so every flop holds its .ic state until the first falling edge.
v288    s288   0  pulse({vdd} 0 0.5n 60p 60p 1.6761n 3.4722n)
v192    s192   0  pulse({vdd} 0 0.5n 60p 60p 2.5442n 5.2083n)
r288    s288   in288  300
r192    s192   in192  300

* ----------------------------------------------------------------------------
* Sixteen dividers, pd low, each loaded by a kit flop clock
* ----------------------------------------------------------------------------
x1000 vdd 0 0 mode1 in288 out1000 cqc_tspc
xf1000 q1000 qn1000 out1000 0 vdd vdd 0 sg13g2_dfrbp_1
x1001 vdd 0 0 mode1 in288 out1001 cqc_tspc
xf1001 q1001 qn1001 out1001 0 vdd vdd 0 sg13g2_dfrbp_1
x1010 vdd 0 0 mode1 in288 out1010 cqc_tspc
xf1010 q1010 qn1010 out1010 0 vdd vdd 0 sg13g2_dfrbp_1
x1011 vdd 0 0 mode1 in288 out1011 cqc_tspc
xf1011 q1011 qn1011 out1011 0 vdd vdd 0 sg13g2_dfrbp_1
x1100 vdd 0 0 mode1 in288 out1100 cqc_tspc
xf1100 q1100 qn1100 out1100 0 vdd vdd 0 sg13g2_dfrbp_1
x1101 vdd 0 0 mode1 in288 out1101 cqc_tspc
xf1101 q1101 qn1101 out1101 0 vdd vdd 0 sg13g2_dfrbp_1
x1110 vdd 0 0 mode1 in288 out1110 cqc_tspc
xf1110 q1110 qn1110 out1110 0 vdd vdd 0 sg13g2_dfrbp_1
x1111 vdd 0 0 mode1 in288 out1111 cqc_tspc
xf1111 q1111 qn1111 out1111 0 vdd vdd 0 sg13g2_dfrbp_1
x0000 vdd 0 0 0     in192 out0000 cqc_tspc
xf0000 q0000 qn0000 out0000 0 vdd vdd 0 sg13g2_dfrbp_1
x0001 vdd 0 0 0     in192 out0001 cqc_tspc
xf0001 q0001 qn0001 out0001 0 vdd vdd 0 sg13g2_dfrbp_1
x0010 vdd 0 0 0     in192 out0010 cqc_tspc
xf0010 q0010 qn0010 out0010 0 vdd vdd 0 sg13g2_dfrbp_1
x0011 vdd 0 0 0     in192 out0011 cqc_tspc
xf0011 q0011 qn0011 out0011 0 vdd vdd 0 sg13g2_dfrbp_1
x0100 vdd 0 0 0     in192 out0100 cqc_tspc
xf0100 q0100 qn0100 out0100 0 vdd vdd 0 sg13g2_dfrbp_1
x0101 vdd 0 0 0     in192 out0101 cqc_tspc
xf0101 q0101 qn0101 out0101 0 vdd vdd 0 sg13g2_dfrbp_1
x0110 vdd 0 0 0     in192 out0110 cqc_tspc
xf0110 q0110 qn0110 out0110 0 vdd vdd 0 sg13g2_dfrbp_1
x0111 vdd 0 0 0     in192 out0111 cqc_tspc
xf0111 q0111 qn0111 out0111 0 vdd vdd 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Start states (a b c in the name)
* ----------------------------------------------------------------------------
.ic v(x1000.a_n)={vdd} v(x1000.b_n)={vdd} v(x1000.c_n)={vdd}
.ic v(x1001.a_n)={vdd} v(x1001.b_n)={vdd} v(x1001.c_n)=0
.ic v(x1010.a_n)={vdd} v(x1010.b_n)=0 v(x1010.c_n)={vdd}
.ic v(x1011.a_n)={vdd} v(x1011.b_n)=0 v(x1011.c_n)=0
.ic v(x1100.a_n)=0 v(x1100.b_n)={vdd} v(x1100.c_n)={vdd}
.ic v(x1101.a_n)=0 v(x1101.b_n)={vdd} v(x1101.c_n)=0
.ic v(x1110.a_n)=0 v(x1110.b_n)=0 v(x1110.c_n)={vdd}
.ic v(x1111.a_n)=0 v(x1111.b_n)=0 v(x1111.c_n)=0
.ic v(x0000.a_n)={vdd} v(x0000.b_n)={vdd} v(x0000.c_n)={vdd}
.ic v(x0001.a_n)={vdd} v(x0001.b_n)={vdd} v(x0001.c_n)=0
.ic v(x0010.a_n)={vdd} v(x0010.b_n)=0 v(x0010.c_n)={vdd}
.ic v(x0011.a_n)={vdd} v(x0011.b_n)=0 v(x0011.c_n)=0
.ic v(x0100.a_n)=0 v(x0100.b_n)={vdd} v(x0100.c_n)={vdd}
.ic v(x0101.a_n)=0 v(x0101.b_n)={vdd} v(x0101.c_n)=0
.ic v(x0110.a_n)=0 v(x0110.b_n)=0 v(x0110.c_n)={vdd}
.ic v(x0111.a_n)=0 v(x0111.b_n)=0 v(x0111.c_n)=0

.save v(half) v(out1000) v(out1001) v(out1010) v(out1011) v(out1100) v(out1101) v(out1110) v(out1111) v(out0000) v(out0001) v(out0010) v(out0011) v(out0100) v(out0101) v(out0110) v(out0111)
.tran 20p 70n
.options method=trap

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------
.control
run
let half = v(half)[0]
let wrong = 0

* First two periods after the first rising output edge, in input periods.
* Every rising edge of a leaves the divider in state 100, which lies on the ring.
meas tran p1000 trig v(out1000) val=$&half rise=1 targ v(out1000) val=$&half rise=3
let count1000 = p1000 / (2 * 3.4722n)
if abs(count1000 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1001 trig v(out1001) val=$&half rise=1 targ v(out1001) val=$&half rise=3
let count1001 = p1001 / (2 * 3.4722n)
if abs(count1001 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1010 trig v(out1010) val=$&half rise=1 targ v(out1010) val=$&half rise=3
let count1010 = p1010 / (2 * 3.4722n)
if abs(count1010 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1011 trig v(out1011) val=$&half rise=1 targ v(out1011) val=$&half rise=3
let count1011 = p1011 / (2 * 3.4722n)
if abs(count1011 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1100 trig v(out1100) val=$&half rise=1 targ v(out1100) val=$&half rise=3
let count1100 = p1100 / (2 * 3.4722n)
if abs(count1100 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1101 trig v(out1101) val=$&half rise=1 targ v(out1101) val=$&half rise=3
let count1101 = p1101 / (2 * 3.4722n)
if abs(count1101 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1110 trig v(out1110) val=$&half rise=1 targ v(out1110) val=$&half rise=3
let count1110 = p1110 / (2 * 3.4722n)
if abs(count1110 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p1111 trig v(out1111) val=$&half rise=1 targ v(out1111) val=$&half rise=3
let count1111 = p1111 / (2 * 3.4722n)
if abs(count1111 - 6) > 0.01
  let wrong = wrong + 1
end
meas tran p0000 trig v(out0000) val=$&half rise=1 targ v(out0000) val=$&half rise=3
let count0000 = p0000 / (2 * 5.2083n)
if abs(count0000 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0001 trig v(out0001) val=$&half rise=1 targ v(out0001) val=$&half rise=3
let count0001 = p0001 / (2 * 5.2083n)
if abs(count0001 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0010 trig v(out0010) val=$&half rise=1 targ v(out0010) val=$&half rise=3
let count0010 = p0010 / (2 * 5.2083n)
if abs(count0010 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0011 trig v(out0011) val=$&half rise=1 targ v(out0011) val=$&half rise=3
let count0011 = p0011 / (2 * 5.2083n)
if abs(count0011 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0100 trig v(out0100) val=$&half rise=1 targ v(out0100) val=$&half rise=3
let count0100 = p0100 / (2 * 5.2083n)
if abs(count0100 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0101 trig v(out0101) val=$&half rise=1 targ v(out0101) val=$&half rise=3
let count0101 = p0101 / (2 * 5.2083n)
if abs(count0101 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0110 trig v(out0110) val=$&half rise=1 targ v(out0110) val=$&half rise=3
let count0110 = p0110 / (2 * 5.2083n)
if abs(count0110 - 4) > 0.01
  let wrong = wrong + 1
end
meas tran p0111 trig v(out0111) val=$&half rise=1 targ v(out0111) val=$&half rise=3
let count0111 = p0111 / (2 * 5.2083n)
if abs(count0111 - 4) > 0.01
  let wrong = wrong + 1
end
print count1000 count1001 count1010 count1011 count1100 count1101 count1110 count1111 count0000 count0001 count0010 count0011 count0100 count0101 count0110 count0111
print wrong
if wrong > 0
  echo "Error: a start state gives a wrong count"
end
.endc
.end
