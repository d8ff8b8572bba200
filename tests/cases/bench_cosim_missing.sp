* bench_cosim_missing.sp    d_cosim given a compiled file that does not exist

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

.model ref_clock d_osc cntl_array=[-1 1] freq_array=[250meg 250meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
Vcontrol control 0 0
Aref control ref ref_clock

Vreset reset_level 0 PWL(0 0 20n 0 20.1n 1)
Vphok phok_level 0 0
.model to_digital adc_bridge in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p
Areset [reset_level phok_level] [rstn phok] to_digital

* FB follows REF, as in a locked loop
.model follow d_buffer rise_delay=10p fall_delay=10p
Afb ref fb follow

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

* The co-simulator's own output delay defaults to 1 ns, so it is set here.
.model logic d_cosim simulation="ivlng" sim_args=["missing_logic.vvp"] delay=1p
Alogic [rstn ref fb phok]
+ [band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 p3 p2 p1 p0 s
+  pwren pfden cpen pre ssarm tsel tdel t0arm lock flag off1 off0 leak kick done spare1 spare0]
+ logic

.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
Apwren [pwren p3 p0] [pwren_level p3_level p0_level] to_analog

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.tran 10p 80n
.meas tran pwren_rise WHEN v(pwren_level)=0.5 RISE=1
.meas tran pwren_early FIND v(pwren_level) AT=15n
.meas tran p3_late FIND v(p3_level) AT=70n
.meas tran p0_late FIND v(p0_level) AT=70n
.end
