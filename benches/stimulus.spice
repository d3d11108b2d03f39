* Driver stimulus
* Each bench sets freq, vctl_full, ctl_initial, step_time, ramp and ramped
* (1 for a start from enable, 0 for a start from .ic values).
* The fault windows never open unless a bench sets them again after this file,
* which works because the last .param of a name holds.
.param load_open=1 load_close=1 clock_stop=1 clock_restart=1

.param period={1/freq} gap=2n edge=1n
.param envelope_on={1-ramped}

* reference common-mode staircase, zero unless a bench alters its levels
* The common mode stays at mid-rail until start, then level k is reached by a ramp of
* one edge at start + (k-1) dwell and held to start + k dwell.
.param reference_cm_1=0 reference_cm_2=0 reference_cm_3=0 reference_cm_4=0
.param reference_cm_start=0 reference_cm_dwell=20u reference_cm_edge=4u
breference_cm reference_cm 0 v={reference_cm_1}*min(max((time-{reference_cm_start})/{reference_cm_edge},0),1)
+ +({reference_cm_2}-{reference_cm_1})*min(max((time-{reference_cm_start}-{reference_cm_dwell})/{reference_cm_edge},0),1)
+ +({reference_cm_3}-{reference_cm_2})*min(max((time-{reference_cm_start}-2*{reference_cm_dwell})/{reference_cm_edge},0),1)
+ +({reference_cm_4}-{reference_cm_3})*min(max((time-{reference_cm_start}-3*{reference_cm_dwell})/{reference_cm_edge},0),1)

* references, 0.5 V peak differential around mid-rail through 200 ohm
bsinp sinp_source 0 v=v(vdd)/2+v(reference_cm)+0.25*sin(2*pi*{freq}*time)*({envelope_on}+{ramped}*min(time/{ramp},1))
bsinn sinn_source 0 v=v(vdd)/2+v(reference_cm)-0.25*sin(2*pi*{freq}*time)*({envelope_on}+{ramped}*min(time/{ramp},1))
bcosp cosp_source 0 v=v(vdd)/2+v(reference_cm)+0.25*cos(2*pi*{freq}*time)*({envelope_on}+{ramped}*min(time/{ramp},1))
bcosn cosn_source 0 v=v(vdd)/2+v(reference_cm)-0.25*cos(2*pi*{freq}*time)*({envelope_on}+{ramped}*min(time/{ramp},1))
rsinp sinp_source sinp 200
rsinn sinn_source sinn 200
rcosp cosp_source cosp 200
rcosn cosn_source cosn 200

* clocks through 50 ohm, 1 ns edges, 2 ns gaps centred on the zero crossings
* The clock levels follow vdd, as on-chip drivers would, so no pin rises above the
* supply while it ramps and forward-biases the switch junctions into vdd.
vclki clki_unit 0 pulse(0 1 {gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkib clkib_unit 0 pulse(0 1 {period/2+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkq clkq_unit 0 pulse(0 1 {3*period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
vclkqb clkqb_unit 0 pulse(0 1 {period/4+gap/2-edge/2} {edge} {edge} {period/2-gap-edge} {period})
bclki clki_source 0 v=v(vdd)*v(clki_unit)*v(clock_run)
bclkib clkib_source 0 v=v(vdd)*v(clkib_unit)*v(clock_run)
bclkq clkq_source 0 v=v(vdd)*v(clkq_unit)*v(clock_run)
bclkqb clkqb_source 0 v=v(vdd)*v(clkqb_unit)*v(clock_run)
* clock pins held low from clock_stop to clock_restart
bclock_run clock_run 0 v=1-min(max((time-{clock_stop})/{edge},0),1)+min(max((time-{clock_restart})/{edge},0),1)
rclki clki_source clki 50
rclkib clkib_source clkib 50
rclkq clkq_source clkq 50
rclkqb clkqb_source clkqb 50

* control through 1 kohm
* The control starts at its full value, falls to ctl_initial of it at half step_time and
* steps back to the full value at step_time, so the step ends at the operating point.
.param dip_time={step_time/2}
bctlp ctlp_source 0 v=v(vdd)/2+0.5*{vctl_full}*(1-(1-{ctl_initial})*(min(max((time-{dip_time})/100n,0),1)-min(max((time-{step_time})/100n,0),1)))
bctln ctln_source 0 v=v(vdd)/2-0.5*{vctl_full}*(1-(1-{ctl_initial})*(min(max((time-{dip_time})/100n,0),1)-min(max((time-{step_time})/100n,0),1)))
rctlp ctlp_source vctlp 1k
rctln ctln_source vctln 1k

xdut vdd 0 sinp sinn cosp cosn clki clkib clkq clkqb vctlp vctln ibias tm0 tm1 ioutp ioutn atest mysdra

* floating load and meter
rload ioutp load_series 1k
* load open from load_open to load_close
* A separate element, because benches read the temperature from rload.
ropen load_series load r={1m+1e9*(min(max((time-{load_open})/{edge},0),1)-min(max((time-{load_close})/{edge},0),1))}
vload load ioutn 0
rmeter atest 0 10meg
cmeter atest 0 100p

* replica sense pair, measured in the operating point
xreplica replica_p 0 replica_n 0 0 rsense
ireplica_p 0 replica_p 500u
ireplica_n 0 replica_n 500u
