* ----------------------------------------------------------------------------
* cqc_vco.spice   Four-stage ring VCO with quadrature buffers
* ----------------------------------------------------------------------------

.subckt cqc_vco vdd vss pd settle vctrl band0 band1 band2 band3 ivco
+ clk0 clk90 clk180 clk270 inj injb byp

* ----------------------------------------------------------------------------
* V-I converter
* ----------------------------------------------------------------------------
xvi     vdd vss pd settle vctrl band0 band1 band2 band3 ivco vbf vbc pdb
+       bandb0 bandb1 bandb2 bandb3 cqc_vco_vi

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage 0 closes the ring with its inputs crossed. Every stage holds its force
* devices off, since a forced high output feeds the unpowered ring through the
* PMOS of its own stage and the crossing always lands that current on a forced
* low. In power-down the stages' switches cut the ring from its headers, so vbf
* keeps its charge, and the ring stops low and starts from the common-mode state.
xstage0 vdd vss vbf vbc pd vss vdd band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 outn3 outp3 outp0 outn0 cqc_vco_stage
xstage1 vdd vss vbf vbc pd vss vdd band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 outp0 outn0 outp1 outn1 cqc_vco_stage
xstage2 vdd vss vbf vbc pd vss vdd band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 outp1 outn1 outp2 outn2 cqc_vco_stage
xstage3 vdd vss vbf vbc pd vss vdd band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3 outp2 outn2 outp3 outn3 cqc_vco_stage

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xclk0   vdd vss pd outp0 outn0 clk0   cqc_d2s
xclk180 vdd vss pd outn0 outp0 clk180 cqc_d2s
xclk90  vdd vss pd outp2 outn2 clk90  cqc_d2s
xclk270 vdd vss pd outn2 outp2 clk270 cqc_d2s
xinj    vdd vss pd outp1 outn1 inj    cqc_d2s
xinjb   vdd vss pd outn1 outp1 injb   cqc_d2s
xbyp    vdd vss pd outp3 outn3 byp    cqc_d2s
xdummy  vdd vss pd outn3 outp3 dummy  cqc_d2s

* Dummy output load
xwire   dummy vss cparasitic C=10f

.ends cqc_vco
