rf_bitcell hold static noise margin and write margin

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vrwl rwl 0 0
Vrbl rbl 0 {vdd}

* .control opens these resistors to 1e15 ohm before the write sweeps, so no node of a written cell
* is forced.
Vforce force 0 0
Rforce_q force xq.q 1m
Rforce_qb force xqb.qb 1m

* Wordline pulses of the write time trials. Each has edges of 0.1 ns from 10 to 90% and the 50% width of
* its parameter; below one edge it is a triangle with that 50% width. At time 0, and so in every dc
* analysis, the wordlines are off.
.param ramp=0.125n start=0.2n
.param width_q=0 width_qb=0 port_a=0 port_b=0
.func reach(w) {min(ramp, (w + ramp)/2)}
.func flat(w) {max(w - ramp, 1f)}
.func level(w, on) {on*vdd*reach(w)/ramp}

* Q forced, writes 1
Vwwla_q wwla_q 0 PWL(0 0 {start} 0 {start+reach(width_q)} {level(width_q, port_a)}
+ {start+reach(width_q)+flat(width_q)} {level(width_q, port_a)} {start+2*reach(width_q)+flat(width_q)} 0)
Vwwlab_q wwlab_q 0 PWL(0 {vdd} {start} {vdd} {start+reach(width_q)} {vdd-level(width_q, port_a)}
+ {start+reach(width_q)+flat(width_q)} {vdd-level(width_q, port_a)} {start+2*reach(width_q)+flat(width_q)} {vdd})
Vwwlb_q wwlb_q 0 PWL(0 0 {start} 0 {start+reach(width_q)} {level(width_q, port_b)}
+ {start+reach(width_q)+flat(width_q)} {level(width_q, port_b)} {start+2*reach(width_q)+flat(width_q)} 0)
Vwwlbb_q wwlbb_q 0 PWL(0 {vdd} {start} {vdd} {start+reach(width_q)} {vdd-level(width_q, port_b)}
+ {start+reach(width_q)+flat(width_q)} {vdd-level(width_q, port_b)} {start+2*reach(width_q)+flat(width_q)} {vdd})
Vwbla_q wbla_q 0 0
Vwblb_q wblb_q 0 0
xq wwla_q wwlab_q wwlb_q wwlbb_q rwl rwl wbla_q wblb_q rbl rbl vdd vss rf_bitcell

* QB forced, writes 0
Vwwla_qb wwla_qb 0 PWL(0 0 {start} 0 {start+reach(width_qb)} {level(width_qb, port_a)}
+ {start+reach(width_qb)+flat(width_qb)} {level(width_qb, port_a)} {start+2*reach(width_qb)+flat(width_qb)} 0)
Vwwlab_qb wwlab_qb 0 PWL(0 {vdd} {start} {vdd} {start+reach(width_qb)} {vdd-level(width_qb, port_a)}
+ {start+reach(width_qb)+flat(width_qb)} {vdd-level(width_qb, port_a)} {start+2*reach(width_qb)+flat(width_qb)} {vdd})
Vwwlb_qb wwlb_qb 0 PWL(0 0 {start} 0 {start+reach(width_qb)} {level(width_qb, port_b)}
+ {start+reach(width_qb)+flat(width_qb)} {level(width_qb, port_b)} {start+2*reach(width_qb)+flat(width_qb)} 0)
Vwwlbb_qb wwlbb_qb 0 PWL(0 {vdd} {start} {vdd} {start+reach(width_qb)} {vdd-level(width_qb, port_b)}
+ {start+reach(width_qb)+flat(width_qb)} {vdd-level(width_qb, port_b)} {start+2*reach(width_qb)+flat(width_qb)} {vdd})
Vwbla_qb wbla_qb 0 {vdd}
Vwblb_qb wblb_qb 0 {vdd}
xqb wwla_qb wwlab_qb wwlb_qb wwlbb_qb rwl rwl wbla_qb wblb_qb rbl rbl vdd vss rf_bitcell

* A plain dc sweep of a free cell can jump between solutions under ngbehavior=hsa, so every write
* point is a fresh operating point started from these nodesets at the old state.
.nodeset v(xq.q)=0 v(xq.qb)={vdd} v(xqb.q)={vdd} v(xqb.qb)=0

.control
set wr_singlescale
set wr_vecnames

* Scalars made here live in the const plot, so they outlast the plot that each analysis makes.
let rail = @vvdd[dc]
let level = 0
let start = 0
let last = 0
let step = 0
let dir = 0
let fine = 0
let n = 0
let m = 0
let k = 0
let kk = 0
let qv = 0
let qbv = 0

* HOLD CURVES
foreach side 0 1
  let level = rail*$side
  alter vwbla_q = level
  alter vwblb_q = level
  alter vwbla_qb = level
  alter vwblb_qb = level
  dc vforce 0 $&rail 0.001
  let qb_of_q = v(xq.qb)
  let q_of_qb = v(xqb.q)
  let vdd = qb_of_q*0 + rail
  wrdata hold_wbl_{$side}.txt qb_of_q q_of_qb vdd
  destroy
end

* WRITE SWEEPS
alter rforce_q = 1e15
alter rforce_qb = 1e15
alter vwbla_q = 0
alter vwblb_q = 0
alter vwbla_qb = rail
alter vwblb_qb = rail

set cases = ( write1_a write1_b write0_a write0_b )
set cells = ( xq xq xqb xqb )
set dirs = ( 1 1 -1 -1 )
set wordlines = ( vwwla_q vwwlb_q vwwla_qb vwwlb_qb )
set wordlinebars = ( vwwlab_q vwwlbb_q vwwlab_qb vwwlbb_qb )
set bitlines = ( vwbla_q vwblb_q vwbla_qb vwblb_qb )

let k = 0
while k < 4
  let kk = k + 1
  set case = $cases[$&kk]
  set cell = $cells[$&kk]
  set wordline = $wordlines[$&kk]
  set wordlinebar = $wordlinebars[$&kk]
  set bitline = $bitlines[$&kk]
  let dir = $dirs[$&kk]
  let start = rail*(1 - dir)/2
  alter $wordline = rail
  alter $wordlinebar = 0

  setplot new
  set sweep = $curplot
  let wbl_all = vector(300)
  let q_all = vector(300)
  let qb_all = vector(300)

  * coarse 10 mV steps to the first flip, then 1 mV steps from the last held point. The sweep runs
  * 0.4 V past the rail, so that a cell that the rail cannot write gives a margin below zero.
  let n = 0
  let fine = 0
  let step = 0.01
  let level = start
  let last = start
  while dir*(level - start) < rail + 0.4005
    alter $bitline = level
    op
    let qv = v({$cell}.q)
    let qbv = v({$cell}.qb)
    set point = $curplot
    setplot $sweep
    let wbl_all[n] = level
    let q_all[n] = qv
    let qb_all[n] = qbv
    destroy $point
    setplot $sweep
    let n = n + 1
    if dir*(qv - qbv) > 0
      if fine > 0
        break
      end
      if n eq 1
        break
      end
      let fine = 1
      let step = 0.001
      let level = last + dir*step
    else
      let last = level
      let level = level + dir*step
    end
  end

  let m = n - 1
  setplot new
  set curve = $curplot
  let wbl = {$sweep}.wbl_all[0,$&m]
  let q = {$sweep}.q_all[0,$&m]
  let qb = {$sweep}.qb_all[0,$&m]
  let vdd = wbl*0 + rail
  wrdata {$case}.txt q qb vdd
  setplot const
  destroy $curve
  destroy $sweep

  alter $wordline = 0
  alter $wordlinebar = rail
  alter $bitline = start
  let k = k + 1
end

* WRITE TIME
* Both cells are written through one port at a time, and the 50% width of each pulse is bisected from 0 to
* 1.5 ns: first both ends of the bracket, then 11 halvings. Every trial is a fresh transient from the old
* state, so what reset restores (the forcing resistors, the bitlines) is set again before each one. The cell
* is read 3 ns after the widest pulse has ended.
let trials = 13
let low = vector(2)
let high = vector(2)
let width = vector(2)
let wq = 0
let wqb = 0
let q1 = 0
let qb1 = 0
let q0 = 0
let qb0 = 0
let written = 0
let side = 0
let pick = 0
let enable = 0
set ports = ( a b )
while side < 2
  let pick = side + 1
  set port = $ports[$&pick]
  let enable = 1 - side
  alterparam port_a = $&enable
  let enable = side
  alterparam port_b = $&enable
  let low = vector(2)*0
  let high = vector(2)*0 + 1.5e-9
  setplot new
  set record = $curplot
  let width1 = vector($&trials)
  let q_1 = vector($&trials)
  let qb_1 = vector($&trials)
  let width0 = vector($&trials)
  let q_0 = vector($&trials)
  let qb_0 = vector($&trials)
  setplot const
  let n = 0
  while n < trials
    if n eq 0
      let width = low
    else
      if n eq 1
        let width = high
      else
        let width = (low + high)/2
      end
    end
    let wq = width[0]
    let wqb = width[1]
    alterparam width_q = $&wq
    alterparam width_qb = $&wqb
    reset
    alter rforce_q = 1e15
    alter rforce_qb = 1e15
    alter vwbl{$port}_q = rail
    alter vwbl{$port}_qb = 0
    tran 10p 5n
    let last = length(time) - 1
    let q1 = v(xq.q)[last]
    let qb1 = v(xq.qb)[last]
    let q0 = v(xqb.q)[last]
    let qb0 = v(xqb.qb)[last]
    destroy
    setplot $record
    let width1[n] = wq
    let q_1[n] = q1
    let qb_1[n] = qb1
    let width0[n] = wqb
    let q_0[n] = q0
    let qb_0[n] = qb0
    setplot const
    if n gt 1
      let written = q1 gt qb1
      if written
        let high[0] = wq
      else
        let low[0] = wq
      end
      let written = q0 lt qb0
      if written
        let high[1] = wqb
      else
        let low[1] = wqb
      end
    end
    let n = n + 1
  end
  foreach data 1 0
    setplot new
    set table = $curplot
    let pulse = {$record}.width{$data}
    let q = {$record}.q_{$data}
    let qb = {$record}.qb_{$data}
    let vdd = pulse*0 + rail
    wrdata time_write{$data}_{$port}.txt q qb vdd
    setplot const
    destroy $table
  end
  destroy $record
  let side = side + 1
end
.endc

.end
