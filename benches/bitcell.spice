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

* Q forced, writes 1
Vwwla_q wwla_q 0 0
Vwwlab_q wwlab_q 0 {vdd}
Vwwlb_q wwlb_q 0 0
Vwwlbb_q wwlbb_q 0 {vdd}
Vwbla_q wbla_q 0 0
Vwblb_q wblb_q 0 0
xq wwla_q wwlab_q wwlb_q wwlbb_q rwl rwl wbla_q wblb_q rbl rbl vdd vss rf_bitcell

* QB forced, writes 0
Vwwla_qb wwla_qb 0 0
Vwwlab_qb wwlab_qb 0 {vdd}
Vwwlb_qb wwlb_qb 0 0
Vwwlbb_qb wwlbb_qb 0 {vdd}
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
.endc

.end
