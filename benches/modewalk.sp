* ============================================================================
* modewalk.sp  Restart along the band search's switch path
* ============================================================================
* Each walk_leg is a run of its own, which keeps a run under five minutes.
* A leg starts in its first setting from the fixture's kick and takes two
* steps along the path. The post step reads the restart times from the
* written waveform.
*
* A setting that stops decays to the noise floor during the search's settle
* wait, so a noise current keeps that floor, sized for 1 mV rms across the
* tank with the core disabled, on a 40 ps grid.

.include $ROOT/benches/fixture.sp

.param walk_leg = 0
.param walk_trtol = 30

.csparam vhvc = {vhv}
.csparam leg  = {walk_leg}
.csparam trtol_walk = {walk_trtol}

* imbalance, 40 ps steps
inoise   tn  tp  dc 0 trrandom(2 40p 0 28u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tp tn sw1src sw2src sw3src

* ----------------------------------------------------------------------------
* Switch path and holds
* ----------------------------------------------------------------------------
* places 0 to 4: primary 011, series 001, secondary 101, passing 100,
* parallel 110. The secondary mode entered from the series mode regrows
* over about 100 ns, so it is held twice as long as the others.
compose sw1path values 0 0 1 1 1
compose sw2path values 1 0 0 0 1
compose sw3path values 1 1 1 0 0
compose hold_ns values 80 80 160 60 80
let start_ns = 30
let edge_ns  = 0.1

* legs of two steps each
compose leg_first values 0 2 4 2
compose leg_last  values 2 4 2 0

* ----------------------------------------------------------------------------
* Pin waveforms
* ----------------------------------------------------------------------------
let place = leg_first[leg]
let direction = (leg_last[leg] - leg_first[leg])/2
let pwl1 = vector(10)
let pwl2 = vector(10)
let pwl3 = vector(10)
let pwl1[1] = sw1path[place]*vhvc
let pwl2[1] = sw2path[place]*vhvc
let pwl3[1] = sw3path[place]*vhvc
let t_change = start_ns*1e-9

let step = 0
while step lt 2
  let before = 2 + 4*step
  let pwl1[before] = t_change
  let pwl2[before] = t_change
  let pwl3[before] = t_change
  let pwl1[before+1] = sw1path[place]*vhvc
  let pwl2[before+1] = sw2path[place]*vhvc
  let pwl3[before+1] = sw3path[place]*vhvc

  let place = place + direction
  let pwl1[before+2] = t_change + edge_ns*1e-9
  let pwl2[before+2] = t_change + edge_ns*1e-9
  let pwl3[before+2] = t_change + edge_ns*1e-9
  let pwl1[before+3] = sw1path[place]*vhvc
  let pwl2[before+3] = sw2path[place]*vhvc
  let pwl3[before+3] = sw3path[place]*vhvc

  let t_ns = t_change*1e9
  let s1 = sw1path[place]
  let s2 = sw2path[place]
  let s3 = sw3path[place]
  echo "modewalk: leg $&leg step at $&t_ns ns to $&s1 $&s2 $&s3"
  let t_change = t_change + hold_ns[place]*1e-9
  let step = step + 1
end

* the fixture's pin sources, rewritten
alter @vsw1[pwl] = pwl1
alter @vsw2[pwl] = pwl2
alter @vsw3[pwl] = pwl3

* ----------------------------------------------------------------------------
* Walk
* ----------------------------------------------------------------------------
* trtol at 30 in place of 7 cuts the run time by about a third. The step
* is set by the truncation error, so a longer maximum step gains nothing.
let t_stop = t_change
option trtol=$&trtol_walk
tran 5p $&t_stop 0 5p
rusage time

let vd = v(tp) - v(tn)
let set1 = v(sw1src)/vhvc
let set2 = v(sw2src)/vhvc
let set3 = v(sw3src)/vhvc
wrdata modewalk.txt vd set1 set2 set3
.endc
.end
