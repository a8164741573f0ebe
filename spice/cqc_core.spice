* ----------------------------------------------------------------------------
* cqc_core.spice   Analog core of customquadclock
* ----------------------------------------------------------------------------

.subckt cqc_core vdd vss ref pd settle mode band0 band1 band2 band3
+ pre_cap0 pre_cap1 pre_cur0 pre_cur1 pre_cur2 pre_cur3 pre_cur4 pre_cur5 pre_cur6
+ inj_en pump_trim0 pump_trim1 pump_trim2 pump_trim3 force0 force1 fb_sel
+ samp_trim0 samp_trim1 samp_trim2 clk0 clk90 clk180 clk270 fb mon early late slip_state

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias      vdd vss pd vlo vmid vhi icp ivco ipre cqc_bias

* ----------------------------------------------------------------------------
* Receivers: ref to the PFD and the sampler, fb to the PFD through a twin
* ----------------------------------------------------------------------------
xref_receiver vdd vss pd ref ref_pfd ref_sampler cqc_refbuf
xfb_receiver  vdd vss pd fb fb_pfd fb_spare cqc_refbuf

* The sampler's four clock pins, copied on the twin's spare output so that
* both receivers carry the same load on every node; held cleared
xspare1    spare_q1 spare_qn1 fb_spare vss vss vdd vss sg13g2_dfrbp_1
xspare2    spare_q2 spare_qn2 fb_spare vss vss vdd vss sg13g2_dfrbp_1
xspare3    spare_q3 spare_qn3 fb_spare vss vss vdd vss sg13g2_dfrbp_1
xspare4    spare_q4 spare_qn4 fb_spare vss vss vdd vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* PFD, pump and filter
* ----------------------------------------------------------------------------
xpfd       vdd vss pd ref_pfd fb_pfd up upb dn dnb cqc_pfd
xpump      vdd vss pd up upb dn dnb mode pump_trim0 pump_trim1 pump_trim2 pump_trim3 force0 force1
+          icp vlo vmid vhi vctrl cqc_cp
xfilter    vctrl vss cqc_lf

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
xvco       vdd vss pd settle vctrl band0 band1 band2 band3 ivco clk0 clk90 clk180 clk270
+          inj injb byp cqc_vco

* ----------------------------------------------------------------------------
* Feedback: prescaler or bypass, then the loop divider
* ----------------------------------------------------------------------------
xprescaler vdd vss pd inj injb inj_en mode pre_cap0 pre_cap1
+          pre_cur0 pre_cur1 pre_cur2 pre_cur3 pre_cur4 pre_cur5 pre_cur6 ipre pre cqc_prescaler
xbypass    vdd vss pd byp bypass cqc_div2
xselect    vdd vss fb_sel pre bypass divider_in monitor_in cqc_fbsel
xdivider   vdd vss pd mode divider_in fb cqc_tspc
xmonitor   vdd vss pd monitor_in mon cqc_mondiv

* ----------------------------------------------------------------------------
* Prescaler phase sampler
* ----------------------------------------------------------------------------
xsampler   vdd vss pd pre inj ref_sampler bypass samp_trim0 samp_trim1 samp_trim2 early late slip_state
+          cqc_sampler

* ----------------------------------------------------------------------------
* Routes between blocks, estimated
* ----------------------------------------------------------------------------
xwire_ref   ref   vss cparasitic C=10f
xwire_fb    fb    vss cparasitic C=10f
xwire_vctrl vctrl vss cparasitic C=10f
xwire_inj   inj   vss cparasitic C=8f
xwire_injb  injb  vss cparasitic C=5f
xwire_pre   pre   vss cparasitic C=8f
xwire_byp   byp   vss cparasitic C=5f
.ends cqc_core
