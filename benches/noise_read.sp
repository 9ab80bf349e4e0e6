* trnoise against trrandom, both read at random instants by the bench sample-and-hold

* INCLUDE
.include {hold_cell}

* PARAMETERS
.param vdd={vdd_v}
.param na={na_v}                    $ rms of each value, as sized from .noise
.param nt={nt_s}                    $ time between values
.param stop={stop_s}
.param step=0.1n
.param max_step=1n
.csparam step=step
.csparam stop=stop
.csparam max_step=max_step
.options seed={seed}                $ fixes trrandom, while trnoise ignores every seed in ngspice 45

* SOURCES
* The trrandom grid sits NT/2 off the trnoise grid, because breakpoints of two sources that nearly
* coincide cost ngspice dozens of tiny steps each.
VTRNOISE TRNOISE 0 dc 0 trnoise('na' 'nt' 0 0)
VTRRANDOM TRRANDOM 0 dc 0 trrandom(2 'nt' 'nt/2' 'na' 0)
BTRNOISE TRNOISE_UNIT 0 V='v(trnoise) / na'
BTRRANDOM TRRANDOM_UNIT 0 V='v(trrandom) / na'
ATIMING [SAMPLE_D CKC_D] timing
ABRIDGE [SAMPLE_D CKC_D] [SAMPLE CKC] bridge
.model timing d_source(input_file="{timing}")
.model bridge dac_bridge(out_low=0 out_high='vdd' t_rise={edge_s} t_fall={edge_s})

* DUT
XTRNOISE TRNOISE_UNIT SAMPLE CKC TRNOISE_READ noise_hold vdd='vdd' {unit_params}
XTRRANDOM TRRANDOM_UNIT SAMPLE CKC TRRANDOM_READ noise_hold vdd='vdd' {unit_params}

* CONTROL
.control
set numdgt=10
save v(trnoise_read) v(trrandom_read)
tran $&step $&stop 0 $&max_step
write {raw} v(trnoise_read) v(trrandom_read)
let points = length(time)
let end_s = time[length(time) - 1]
print points end_s
.endc
.end
