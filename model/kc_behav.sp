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

* ---------------------------------------------------------------------------
* Detector with single shot and PHOK
* ---------------------------------------------------------------------------
* The cell's ports, then TDEL and two test bits. The FB edge that the armed
* shot captures is taken TDEL + OFF oscillator periods (t0 each) late. TDEL
* stands for the divider's own delayed edge and OFF for a REF-to-FB offset.
* The loop flip-flops, the divider output and the logic never see either
* delay, which differs from the divider only by the one FB edge that TDEL
* moves in a window.

.subckt kc_pfd_shot REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD VSS TDEL OFF1 OFF0
+ params: treset=50p t0=250p

* Input edges
* REF and FB are read directly. The deck gives REF 20 ps edges and
* kc_phasediv lands a step just past each rising FB crossing, so no rising
* edge moves by more than a few picoseconds.
Aedge [REF FB PFDEN SSARM TDEL OFF1 OFF0] [ref_d fb_d en_d arm_d tdel_d off1_d off0_d] edge_in

* Loop flip-flops and reset
Ahigh one pull_high
Aup   one ref_d NULL reset up_d upb_d flop
Adn   one fb_d  NULL reset dn_d dnb_d flop
Aboth [up_d dn_d] both_d and_reset
Aoff  en_d off_d not_fast
Arst  [both_d off_d] reset or_fast

* Lock window
* UP is sampled t_w after REF and DN t_w after FB, t_w = treset + 100 ps.
Arefw ref_d ref_w window
Afbw  fb_d  fb_w  window
Aups  up_d ref_w NULL NULL up_late NULL flop
Adns  dn_d fb_w  NULL NULL dn_late NULL flop
Aphok [up_late dn_late] phok_d nor_fast

* Single shot
* The REF flip-flop takes the first REF edge after SSARM rises, the FB
* flip-flop the first delayed FB edge after that, and both hold until SSARM
* falls, so UPSS is the REF-to-FB interval alone. The logic raises SSARM
* just after a REF edge, when that cycle's FB edge may still be to come, so
* the FB side must wait for the REF side. The REF side
* waits 4 ps to match the four gates of the FB selects, because XSPICE
* raises every gate delay to at least 1 ps.
Aclr  arm_d clear not_fast
Afbt  fb_d fb_t period
Atd0  [~tdel_d fb_d] td_0 and_fast
Atd1  [tdel_d fb_t] td_1 and_fast
Atd   [td_0 td_1] fb_del or_fast
Afb1  fb_del fb_1 period
Afb2  fb_1 fb_2 period
Afb3  fb_2 fb_3 period
Asel0 [~off1_d ~off0_d fb_del] sel_0 and_fast
Asel1 [~off1_d off0_d  fb_1] sel_1 and_fast
Asel2 [off1_d  ~off0_d fb_2] sel_2 and_fast
Asel3 [off1_d  off0_d  fb_3] sel_3 and_fast
Ashot [sel_0 sel_1 sel_2 sel_3] fb_shot or_fast
Arefs ref_d ref_shot select_match
Ashr  arm_d ref_shot NULL clear shot_ref NULL flop
Ashf  shot_ref fb_shot NULL clear shot_fb shot_fbb flop
Aupss [shot_ref shot_fbb] upss_d and_fast

* Outputs
Aout  [up_d upb_d dn_d dnb_d upss_d phok_d] [UP UPB DN DNB UPSS PHOK] edge_out

.model sense_in  adc_bridge(in_low=0 in_high=0 rise_delay=1f fall_delay=1f)
.model edge_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
.model edge_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=20p t_fall=20p)
.model pull_high d_pullup(load=1f)
.model flop      d_dff(clk_delay=1f set_delay=1f reset_delay=1f rise_delay=1f fall_delay=1f ic=0
+                      data_load=1f clk_load=1f reset_load=1f)
.model and_reset d_and(rise_delay={treset} fall_delay=1f input_load=1f)
.model and_fast  d_and(rise_delay=1f fall_delay=1f input_load=1f)
.model not_fast  d_inverter(rise_delay=1f fall_delay=1f input_load=1f)
.model or_fast   d_or(rise_delay=1f fall_delay=1f input_load=1f)
.model nor_fast  d_nor(rise_delay=1f fall_delay=1f input_load=1f)
.model window    d_buffer(rise_delay={treset+100p} fall_delay={treset+100p} input_load=1f)
.model period    d_buffer(rise_delay={t0} fall_delay={t0} input_load=1f)
.model select_match d_buffer(rise_delay=4p fall_delay=4p input_load=1f)
.ends kc_pfd_shot

* ---------------------------------------------------------------------------
* Charge pump with trim and test pump
* ---------------------------------------------------------------------------
* ip0 to ip15 are the loop pump currents of the trim codes. The test pump
* gives tq while TP is high at code 8 and scales with the code's current.
* Neither pump has a switching offset, so the self-test zero reading holds
* only the static phase error.

.subckt kc_cp_trim UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VPRE
+ OUT TPOUT VDD VSS
+ params: ip0=4.69u ip1=5.16u ip2=5.68u ip3=6.25u ip4=6.85u ip5=7.53u ip6=8.29u
+         ip7=9.12u ip8=10u ip9=11u ip10=12.1u ip11=13.3u ip12=14.6u ip13=16.1u
+         ip14=17.7u ip15=19.5u tq=160u mismatch=0

* Trim code and current
* The code is summed by linear sources, which cost far less a time step
* than behavioural ones.
G3    0 code TRIM3 VSS {8/vdd}
G2    0 code TRIM2 VSS {4/vdd}
G1    0 code TRIM1 VSS {2/vdd}
G0    0 code TRIM0 VSS {1/vdd}
Rcode code 0 1
Aip   code ipu trim_table
.model trim_table pwl(x_array=[0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15]
+                     y_array=[{ip0*1e6} {ip1*1e6} {ip2*1e6} {ip3*1e6} {ip4*1e6} {ip5*1e6}
+                              {ip6*1e6} {ip7*1e6} {ip8*1e6} {ip9*1e6} {ip10*1e6} {ip11*1e6}
+                              {ip12*1e6} {ip13*1e6} {ip14*1e6} {ip15*1e6}]
+                     input_domain=0.01 fraction=true)

* Pumps
* ipu holds the code's current in uA, to keep it well above the solver's
* voltage tolerance. The loop pump and PRE share one source into OUT.
Bloop  VSS OUT   I={1e-6*V(ipu)*kc_on(V(CPEN)/vdd)*((1+mismatch/2)*kc_on(V(UP)/vdd)*kc_on(V(VDD,OUT)/50m)
+                   - (1-mismatch/2)*kc_on(V(DN)/vdd)*kc_on(V(OUT)/50m)) + kc_on(V(PRE)/vdd)*V(VPRE,OUT)/2k}
Btest  VDD TPOUT I={1e-6*V(ipu)*tq/ip8*kc_on(V(TP)/vdd)*kc_on(V(VDD,TPOUT)/50m)}

* Unused and sensed pins
Rupb   UPB   VSS 1G
Rdnb   DNB   VSS 1G
Ribias IBIAS VSS 1G
Rvpre  VPRE  VSS 1G
.ends kc_cp_trim

* ---------------------------------------------------------------------------
* Test pulse select
* ---------------------------------------------------------------------------

.subckt kc_tsel_beh UPSS T0P TSEL TP VDD VSS

* Select
* TP follows the chosen input's own edges. Reading the pulses through
* bridges and gates widened the T0 pulse by up to 8 ps, with the bridge
* firing at the first time point past each edge.
Btp TP VSS V={V(TSEL) > vdd/2 ? V(UPSS) : V(T0P)}
.ends kc_tsel_beh

* ---------------------------------------------------------------------------
* Oscillator and divider on one phase
* ---------------------------------------------------------------------------
* The oscillator is not simulated edge by edge. F0, KVCO and K2 carry the
* selected band's fit in GHz, GHz/V and GHz/V^2 (see kc_bands, written by
* the deck), and kc_phasediv turns the phase into FB, so the time step
* follows FB and not CK. KICK high raises the frequency by kick. T0P is one
* period t0 = 1/(N fref) wide after each rise of T0ARM. TDEL acts in
* kc_pfd_shot, because a latch on the phase stalled the time step. Needs
* kc_phasediv.osdi loaded.
* kc_div fires T0P on the second or third FB rise after T0ARM, not at its
* rise. The counter's first counted edge is the third FB edge after the
* gate, which opens with T0ARM, so the earlier pulse here gives the same
* count.

.subckt kc_oscdiv F0 KVCO K2 VCTRL PWREN KICK P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD VSS
+ params: n=16 tdelay=30p t0=250p kick=0.1

* Ratio and phase
Gp3    0 nset P3 VSS {16/vdd}
Gp2    0 nset P2 VSS {8/vdd}
Gp1    0 nset P1 VSS {4/vdd}
Gp0    0 nset P0 VSS {2/vdd}
Gs     0 nset S  VSS {1/vdd}
Rnset  nset 0 1
Nphase F0 KVCO K2 VCTRL PWREN KICK nset RSTN FB VDD VSS phasediv n={n} tdelay={tdelay} fkick={kick}
Rtdel  TDEL VSS 1G

* T0 pulse
Aarm  [T0ARM] [arm_d] edge_in
Alate arm_d arm_late period_not
Apul  [arm_d arm_late] pulse_d and_fast
Aout  [pulse_d] [T0P] edge_out

.model phasediv   kc_phasediv
.model edge_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
.model edge_out   dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                            t_rise=20p t_fall=20p)
.model period_not d_inverter(rise_delay={t0} fall_delay={t0} input_load=1f)
.model and_fast   d_and(rise_delay=1f fall_delay=1f input_load=1f)
.ends kc_oscdiv
