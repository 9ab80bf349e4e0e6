* held comparator noise source over irregular SAMPLE and CKC

* INCLUDE
.include {hold_cell}

* PARAMETERS
.param vdd={vdd_v}
.param ts={ts_s}                    $ step of the unit source, shorter than any spacing of rising CKC
.param stop={stop_s}
.param step=0.1n
.param max_step=1n
.csparam step=step
.csparam stop=stop
.csparam max_step=max_step
.options seed={seed}                $ fixes trrandom

* SOURCES
* SAMPLE and CKC come from a timing file that rovsar writes, with irregular spacing.
VUNIT UNIT 0 dc 0 trrandom(2 'ts' 0 1 0)
ATIMING [SAMPLE_D CKC_D] timing
ABRIDGE [SAMPLE_D CKC_D] [SAMPLE CKC] bridge
.model timing d_source(input_file="{timing}")
.model bridge dac_bridge(out_low=0 out_high='vdd' t_rise={edge_s} t_fall={edge_s})

* DUT
XHOLD UNIT SAMPLE CKC OUT noise_hold vdd='vdd' {rms_params}

* CONTROL
* rovsar reads OUT from the raw file at one instant inside every decision
.control
set numdgt=10
save v(out) v(sample)
tran $&step $&stop 0 $&max_step
write {raw} v(out) v(sample)
let points = length(time)
let end_s = time[length(time) - 1]
print points end_s
.endc
.end
