* ==============================================================================
* tian_loop.sp : two-stage test loop with an exact loop gain
* ==============================================================================

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
gfirst   stage  0      gate   0   1m    $ gain of 100 into rfirst
rfirst   stage  0      100k             $ sets the dominant pole with cfirst
cfirst   stage  0      159p             $ dominant pole at 10 kHz

* ------------------------------------------------------------------------------
* Second stage and the impedances at the break
* ------------------------------------------------------------------------------
gsecond  0      drive  stage  0   1m    $ non-inverting, closes the loop negative
rdrive   drive  0      10k              $ driver impedance comparable to the load
cdrive   drive  0      1p               $ driver pole at 16 MHz
rload    gate   0      10k              $ halves the open-loop gain
cload    gate   0      4p               $ load pole at 4 MHz, near the crossover

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
vprobe   gate   drive  dc 0 ac 0
iprobe   0      drive  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

alter @vprobe[acmag] = 1
ac dec 100 1k 1g
let vd1 = v(drive)
let vg1 = v(gate)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 1g
let vd1 = ac1.vd1
let vg1 = ac1.vg1
let ig2 = -i(vprobe)
wrdata tian_loop.txt vd1 vg1 ig2
.endc

.end
