* kc_logic_cosim under d_cosim: host lines around ngspice's stop message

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

.model follow d_buffer rise_delay=10p fall_delay=10p
Afb ref fb follow

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

.model logic d_cosim simulation="ivlng" sim_args=["%vvp%"] delay=1p
Alogic [rstn ref fb phok]
+ [band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 p3 p2 p1 p0 s
+  pwren pfden cpen pre ssarm tsel tdel t0arm lock flag off1 off0 leak kick done spare1 spare0]
+ logic

.model to_analog dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
Adone [done] [done_level] to_analog

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The run stops once the host raises DONE, as the model scenarios do, and
* prints no progress lines, as under signoff.

.control
set norefvalue
stop when v(done_level) > 0.5
tran 10p 400n
.endc
.end
