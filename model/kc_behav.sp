* ---------------------------------------------------------------------------
* kc_behav.sp    Behavioural detector, pump, oscillator and divider
* ---------------------------------------------------------------------------
* Each subcircuit has the ports of its transistor cell, so a bench can swap
* one for the other by name. Logic levels come from the global parameter
* vdd, which the corner header sets, and outputs are driven against ground,
* so VSS must be the ground node. The oscillator needs kc_osc.osdi loaded
* before the deck is read.

* Clipped ramp from 0 to 1 for the pump switches
.func kc_on(x) {min(max(x, 0), 1)}

* ---------------------------------------------------------------------------
* Phase-frequency detector
* ---------------------------------------------------------------------------
* SSARM is not used, PHOK is held high and UPSS low.

.subckt kc_pfd_beh REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD VSS
+ params: treset=50p

* Input edges
* adc_bridge fires on the first time point past its threshold, which puts
* up to one time step of error on every edge. Each edge input therefore
* drives a steep copy of itself onto a 1 pF node, whose truncation error
* shortens the time step around the threshold. At a 5 ps maximum step the
* edge error then stays within 0.5 ps. The flip-flops read these nodes,
* which are held low at the operating point, because Newton iterations
* there can swing an input through its threshold and leave a flip-flop set.
Bref  ref_sense 0 V={time > 0 ? tanh(8*V(REF)/vdd-4) : -1}
Cref  ref_sense 0 1p
Bfb   fb_sense  0 V={time > 0 ? tanh(8*V(FB)/vdd-4) : -1}
Cfb   fb_sense  0 1p
Aedge [ref_sense fb_sense] [ref_d fb_d] sense_in
Aen   [PFDEN] [en_d] edge_in

* Flip-flops and reset
Ahigh one pull_high
Aup   one ref_d NULL reset up_d upb_d flop
Adn   one fb_d  NULL reset dn_d dnb_d flop
Aboth [up_d dn_d] both_d and_reset
Aoff  en_d off_d not_fast
Arst  [both_d off_d] reset or_fast

* Outputs
Aout  [up_d upb_d dn_d dnb_d] [UP UPB DN DNB] edge_out
Vphok PHOK VDD 0
Vupss UPSS VSS 0
Rssarm SSARM VSS 1G

.model sense_in  adc_bridge(in_low=0 in_high=0 rise_delay=1f fall_delay=1f)
.model edge_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
.model edge_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=20p t_fall=20p)
.model pull_high d_pullup(load=1f)
.model flop      d_dff(clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0
+                      data_load=1f clk_load=1f reset_load=1f)
.model and_reset d_and(rise_delay={treset} fall_delay=1f input_load=1f)
.model not_fast  d_inverter(rise_delay=1f fall_delay=1f input_load=1f)
.model or_fast   d_or(rise_delay=1f fall_delay=1f input_load=1f)
.ends kc_pfd_beh

* ---------------------------------------------------------------------------
* Charge pump
* ---------------------------------------------------------------------------
* The switches follow UP and DN alone (UPB and DNB are not used), and the
* trim code is not modelled, so ip is the current at the code in use. The
* current is proportional to the switch input between VSS and VDD, and each
* source falls to zero over the last 50 mV before its rail. PRE ties OUT to
* VPRE through 2 kOhm.

.subckt kc_cp_beh UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE
+ OUT TPOUT VDD VSS
+ params: ip=17u mismatch=0 itp={16*ip}

* Pumps
* Switches and headroom are clipped ramps rather than tanh steps. A tanh
* tail let the idle test pump leak 12 nA into VC1, which moved the static
* phase error by 3 ps, and the tanh steps made the loop run 1.5 times
* longer.
Bsource VDD OUT   I={ip*(1+mismatch/2)*kc_on(V(CPEN)/vdd)*kc_on(V(UP)/vdd)*kc_on(V(VDD,OUT)/50m)}
Bsink   OUT VSS   I={ip*(1-mismatch/2)*kc_on(V(CPEN)/vdd)*kc_on(V(DN)/vdd)*kc_on(V(OUT)/50m)}
Btest   VDD TPOUT I={itp*kc_on(V(TP)/vdd)*kc_on(V(VDD,TPOUT)/50m)}
Bpre    OUT VPRE  I={kc_on(V(PRE)/vdd)*V(OUT,VPRE)/2k}

* Unused pins
Rupb   UPB   VSS 1G
Rdnb   DNB   VSS 1G
Rtrim3 TRIM3 VSS 1G
Rtrim2 TRIM2 VSS 1G
Rtrim1 TRIM1 VSS 1G
Rtrim0 TRIM0 VSS 1G
Ribias IBIAS VSS 1G
Rvpre  VPRE  VSS 1G

.ends kc_cp_beh

* ---------------------------------------------------------------------------
* Oscillator
* ---------------------------------------------------------------------------
* BAND and IBIAS are not modelled, so f0, kvco and k2 belong to one band at
* one corner. cin stands for the input capacitance on VCTRL. PWREN low stops
* the phase where it is.

.subckt kc_vco_beh VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS PWREN CKP CKN VDD
+ VSS
+ params: f0=4.0g kvco=2.8g vref=0.35 k2=0 cin=20f phase0=0.75

Nosc  VCTRL PWREN CKP CKN VDD VSS ring f0={f0} kvco={kvco} vref={vref} k2={k2} phase0={phase0}
Cin   VCTRL VSS {cin}

* Unused pins
Rband4 BAND4 VSS 1G
Rband3 BAND3 VSS 1G
Rband2 BAND2 VSS 1G
Rband1 BAND1 VSS 1G
Rband0 BAND0 VSS 1G
Ribias IBIAS VSS 1G

.model ring kc_osc
.ends kc_vco_beh

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------
* N is set by n alone (P and S are not read). RSTN low stops the count and
* holds FB low, but does not clear the count. TDEL, T0ARM and T0P are not
* modelled, and T0P stays low. FB starts low and first rises on CK rising
* edge ceil(n/2) counted from the start or from the release of RSTN.

.subckt kc_div_beh CK P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD VSS
+ params: n=16 tdelay=30p trise=20p

* Clock edges
* The same step control and operating-point hold as the detector inputs.
* Without the hold, the first FB edge moved by two CK periods with changes
* elsewhere in the deck. RSTN low holds the sense node low as well.
Bck   ck_sense 0 V={time > 0 && V(RSTN) > vdd/2 ? tanh(8*V(CK)/vdd-4) : -1}
Cck   ck_sense 0 1p
Ain   [ck_sense] [ck_d] sense_in
Arst  [RSTN] [rstn_d] edge_in

* Count
* The bridges and the counter add about 2.1 ps to their stated delays, so
* the count delay is tdelay less half the output edge and less 2.1 ps.
Acount ck_d count_d counter
Agate  [count_d rstn_d] fb_d gate
Aout   [fb_d] [FB] edge_out
Vt0p   T0P VSS 0

* Unused pins
Rp3    P3    VSS 1G
Rp2    P2    VSS 1G
Rp1    P1    VSS 1G
Rp0    P0    VSS 1G
Rs     S     VSS 1G
Rtdel  TDEL  VSS 1G
Rt0arm T0ARM VSS 1G

.model sense_in adc_bridge(in_low=0 in_high=0 rise_delay=1f fall_delay=1f)
.model edge_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
.model edge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise={trise} t_fall={trise})
.model counter  d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count={floor(n/2)+1}
+                      rise_delay={max(tdelay-trise/2-2.1p, 1f)} fall_delay={max(tdelay-trise/2-2.1p, 1f)})
.model gate     d_and(rise_delay=1f fall_delay=1f input_load=1f)
.ends kc_div_beh
