* ----------------------------------------------------------------------------
* serializer_load.spice   Serializer clock input loading one output
* ----------------------------------------------------------------------------

.subckt cqc_serializer_load in vdd vss
xinput0 out0 in vdd vss sg13g2_inv_2
xinput1 out1 in vdd vss sg13g2_inv_2
xwire   in vss cparasitic C=30f
.ends cqc_serializer_load
