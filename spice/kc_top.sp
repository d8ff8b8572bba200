* ---------------------------------------------------------------------------
* kc_top.sp    closed loop with its drivers and wire loads
* ---------------------------------------------------------------------------
* Controls are 0/1 parameters set by the bench. Each reaches its block
* through a kit inverter, which stands where the logic's output cell will be,
* so the source holds the inverse level.

* Supplies
Vdd     VDD      0  {vdd}
Vss     VSS      0  0

* Reference: pulse through a source resistance and a kit inverter pair
Vref    ref_src  0  PULSE(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rref    ref_src  ref_in  1k
Xref1   VSS VDD  ref_in  ref_mid  INVx1_ASAP7_75t_L
Xref2   VSS VDD  ref_mid REF      INVx2_ASAP7_75t_L

* Power-up, reset release and detector enable
Vpwren  pwren_s  0  PWL(0 {vdd} {tpwren} {vdd} {tpwren+20p} 0)
Vrstn   rstn_s   0  PWL(0 {vdd} {trstn} {vdd} {trstn+20p} 0)
Vpfden  pfden_s  0  PWL(0 {vdd} {tpfden} {vdd} {tpfden+20p} 0)
Xdpwren VSS VDD  pwren_s  PWREN  INVx1_ASAP7_75t_L
Xdrstn  VSS VDD  rstn_s   RSTN   INVx1_ASAP7_75t_L
Xdpfden VSS VDD  pfden_s  PFDEN  INVx1_ASAP7_75t_L

* Static controls
Vssarm  ssarm_s  0  {vdd*(1-ssarm)}
Vcpen   cpen_s   0  {vdd*(1-cpen)}
Vpre    pre_s    0  {vdd*(1-pre)}
Vtsel   tsel_s   0  {vdd*(1-tsel)}
Vtdel   tdel_s   0  {vdd*(1-tdel)}
Vt0arm  t0arm_s  0  {vdd*(1-t0arm)}
Vbfast  bfast_s  0  {vdd*(1-bfast)}
Xdssarm VSS VDD  ssarm_s  SSARM  INVx1_ASAP7_75t_L
Xdcpen  VSS VDD  cpen_s   CPEN   INVx1_ASAP7_75t_L
Xdpre   VSS VDD  pre_s    PRE    INVx1_ASAP7_75t_L
Xdtsel  VSS VDD  tsel_s   TSEL   INVx1_ASAP7_75t_L
Xdtdel  VSS VDD  tdel_s   TDEL   INVx1_ASAP7_75t_L
Xdt0arm VSS VDD  t0arm_s  T0ARM  INVx1_ASAP7_75t_L
Xdbfast VSS VDD  bfast_s  BFAST  INVx1_ASAP7_75t_L

* Band, trim and divider codes
Vband4  band4_s  0  {vdd*(1-band4)}
Vband3  band3_s  0  {vdd*(1-band3)}
Vband2  band2_s  0  {vdd*(1-band2)}
Vband1  band1_s  0  {vdd*(1-band1)}
Vband0  band0_s  0  {vdd*(1-band0)}
Vtrim3  trim3_s  0  {vdd*(1-trim3)}
Vtrim2  trim2_s  0  {vdd*(1-trim2)}
Vtrim1  trim1_s  0  {vdd*(1-trim1)}
Vtrim0  trim0_s  0  {vdd*(1-trim0)}
Vp3     p3_s     0  {vdd*(1-p3)}
Vp2     p2_s     0  {vdd*(1-p2)}
Vp1     p1_s     0  {vdd*(1-p1)}
Vp0     p0_s     0  {vdd*(1-p0)}
Vs      s_s      0  {vdd*(1-s)}
Xdband4 VSS VDD  band4_s  BAND4  INVx1_ASAP7_75t_L
Xdband3 VSS VDD  band3_s  BAND3  INVx1_ASAP7_75t_L
Xdband2 VSS VDD  band2_s  BAND2  INVx1_ASAP7_75t_L
Xdband1 VSS VDD  band1_s  BAND1  INVx1_ASAP7_75t_L
Xdband0 VSS VDD  band0_s  BAND0  INVx1_ASAP7_75t_L
Xdtrim3 VSS VDD  trim3_s  TRIM3  INVx1_ASAP7_75t_L
Xdtrim2 VSS VDD  trim2_s  TRIM2  INVx1_ASAP7_75t_L
Xdtrim1 VSS VDD  trim1_s  TRIM1  INVx1_ASAP7_75t_L
Xdtrim0 VSS VDD  trim0_s  TRIM0  INVx1_ASAP7_75t_L
Xdp3    VSS VDD  p3_s     P3     INVx1_ASAP7_75t_L
Xdp2    VSS VDD  p2_s     P2     INVx1_ASAP7_75t_L
Xdp1    VSS VDD  p1_s     P1     INVx1_ASAP7_75t_L
Xdp0    VSS VDD  p0_s     P0     INVx1_ASAP7_75t_L
Xds     VSS VDD  s_s      S      INVx1_ASAP7_75t_L

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

Xpfd    REF FB PFDEN SSARM UP UPB DN DNB UPSS PHOK VDD VSS  kc_pfd
Xtsel   UPSS T0P TSEL TP VDD VSS  kc_tsel
Xcp     UP UPB DN DNB TP CPEN PRE TRIM3 TRIM2 TRIM1 TRIM0 IBIAS_CP VPRE VCTRL VC1 VDD VSS  kc_cp
Xlf     VCTRL VC1 VSS  kc_lf
Xvco    VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IBIAS_VCO PWREN BFAST CKP CKN VDD VSS  kc_vco
Xdiv    CKP P3 P2 P1 P0 S RSTN TDEL T0ARM FB T0P VDD VSS  kc_div
Xbias   PWREN IBIAS_CP IBIAS_VCO VPRE VDD VSS  kc_bias
Xobuf   CKP CKN CKOUT VDD VSS  kc_obuf
Cload   CKOUT    VSS  50f

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw01  REF       VSS  {cwire}
Cw02  FB        VSS  {cwire}
Cw03  UP        VSS  {cwire}
Cw04  UPB       VSS  {cwire}
Cw05  DN        VSS  {cwire}
Cw06  DNB       VSS  {cwire}
Cw07  UPSS      VSS  {cwire}
Cw08  PHOK      VSS  {cwire}
Cw09  TP        VSS  {cwire}
Cw10  T0P       VSS  {cwire}
Cw11  VCTRL     VSS  {cwire}
Cw12  VC1       VSS  {cwire}
Cw13  VPRE      VSS  {cwire}
Cw14  IBIAS_CP  VSS  {cwire}
Cw15  IBIAS_VCO VSS  {cwire}
Cw16  CKP       VSS  {cwire}
Cw17  CKN       VSS  {cwire}
Cw18  CKOUT     VSS  {cwire}
Cw19  ref_mid   VSS  {cwire}
Cw20  PWREN     VSS  {cwire}
Cw21  RSTN      VSS  {cwire}
Cw22  PFDEN     VSS  {cwire}
Cw23  SSARM     VSS  {cwire}
Cw24  CPEN      VSS  {cwire}
Cw25  PRE       VSS  {cwire}
Cw26  TSEL      VSS  {cwire}
Cw27  TDEL      VSS  {cwire}
Cw28  T0ARM     VSS  {cwire}
Cw29  BAND4     VSS  {cwire}
Cw30  BAND3     VSS  {cwire}
Cw31  BAND2     VSS  {cwire}
Cw32  BAND1     VSS  {cwire}
Cw33  BAND0     VSS  {cwire}
Cw34  TRIM3     VSS  {cwire}
Cw35  TRIM2     VSS  {cwire}
Cw36  TRIM1     VSS  {cwire}
Cw37  TRIM0     VSS  {cwire}
Cw38  P3        VSS  {cwire}
Cw39  P2        VSS  {cwire}
Cw40  P1        VSS  {cwire}
Cw41  P0        VSS  {cwire}
Cw42  S         VSS  {cwire}
Cw43  BFAST     VSS  {cwire}
