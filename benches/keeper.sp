weyline keeper against the read buffer and against leakage

.param stored=1 selected=1 read_on=0 hold_resistance=1m

vsupply vdd 0 {vdd}
vground vss 0 0

* read bitline in two pi sections, with the 13.59 fF that the extraction of the drawn
* array gives a low-byte rbl, the heaviest, and the resistance of its 56.6 um of
* metal2, 0.26 um wide
rwire1 rbl rbl_mid 13.6
rwire2 rbl_mid rbl_far 13.6
cwire1 rbl vss 3.40f
cwire2 rbl_mid vss 6.80f
cwire3 rbl_far vss 3.40f

* rbl is held through 1 mOhm in the dc steps, and the resistor becomes 1e15 Ohm for the hold runs
vforce rbl_force 0 dc 0
rforce rbl_force rbl {hold_resistance}

* controls
vpc pc_n_source 0 dc {vdd} pwl(0 0 3n 0 3.1n {vdd})
rpc pc_n_source pc_n 1k
vrd rd_en_source 0 {vdd*read_on}
rrd rd_en_source rd_en 1k
vrwl rwl_source 0 {vdd*read_on}
rrwl rwl_source rwl 1k

* the fifteen unselected cells are written with one value and the selected
* cell with its own before the clock stops
vwwl wwl_source 0 dc 0 pwl(0 0 0.5n 0 0.6n {vdd} 2n {vdd} 2.1n 0)
rwwl wwl_source wwl 1k
vwbl wbl_source 0 {vdd*stored}
rwbl wbl_source wbl 1k
vwblb wblb_source 0 {vdd*(1-stored)}
rwblb wblb_source wblb 1k
vwbl_selected wbl_selected_source 0 {vdd*selected}
rwbl_selected wbl_selected_source wbl_selected 1k
vwblb_selected wblb_selected_source 0 {vdd*(1-selected)}
rwblb_selected wblb_selected_source wblb_selected 1k

* periphery, dout loaded as by an inv_1 and its wire
xprecharge rbl pc_n sn vdd vss weyline_precharge
xsense rbl rd_en dout sn vdd vss weyline_sense
cdout dout vss 22f

* cells, the read cell at the far end
xcell0 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell1 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell2 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell3 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell4 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell5 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell6 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell7 wwl vss wbl wblb rbl_mid vdd vss weyline_bitcell
xcell8 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell9 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell10 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell11 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell12 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell13 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell14 wwl vss wbl wblb rbl_far vdd vss weyline_bitcell
xcell15 wwl rwl wbl_selected wblb_selected rbl_far vdd vss weyline_bitcell

.nodeset v(xcell15.q)=1.2 v(xcell15.qb)=0

.save v(vdd) v(rbl) v(sn) v(xcell15.q)
.save @m.xcell15.xm8.msky130_fd_pr__nfet_01v8[id] @m.xprecharge.xm2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

* trip point, where sn crosses half supply
op
let supply = v(vdd)
set supply = "$&supply"
dc vforce 0 $supply 0.5m
let half = $supply / 2
if v(sn)[0] < half or v(sn)[length(v(sn)) - 1] > half
  echo "error: sn never crosses half supply"
  quit 1
end
let trip = (mean(v(sn) gt half) * length(v(sn)) - 0.5) * 0.5m
set trip = "$&trip"
let top = $supply - 0.01
set top = "$&top"

* read stack at the 5-sigma factorial points
let buffer_base = @m.xcell15.xm7.msky130_fd_pr__nfet_01v8[delvto]
let select_base = @m.xcell15.xm8.msky130_fd_pr__nfet_01v8[delvto]
let width = @m.xcell15.xm7.msky130_fd_pr__nfet_01v8[w] * 1e6
let length = @m.xcell15.xm7.msky130_fd_pr__nfet_01v8[l] * 1e6
let buffer_sigma = 3.356e-3 / sqrt(width * length) * (0.992 + 0.064 / length) * (0.965 + 0.245 / width) * (0.999 + 0.056 / (width * length))
let width = @m.xcell15.xm8.msky130_fd_pr__nfet_01v8[w] * 1e6
let length = @m.xcell15.xm8.msky130_fd_pr__nfet_01v8[l] * 1e6
let select_sigma = 3.356e-3 / sqrt(width * length) * (0.992 + 0.064 / length) * (0.965 + 0.245 / width) * (0.999 + 0.056 / (width * length))
set buffer_base = "$&buffer_base"
set select_base = "$&select_base"
set buffer_sigma = "$&buffer_sigma"
set select_sigma = "$&select_sigma"

* read against keeper, worst of the eight directions
* the ratio is the lowest from the trip point up to the supply, because just above
* the trip point sn is still low and the keeper is nearly fully on
alter vrwl dc = $supply
set ratio = 1e9
foreach buffer -1 0 1
  foreach select -1 0 1
    if abs($buffer) + abs($select) > 0
      let scale = 5 / sqrt(abs($buffer) + abs($select))
      let shifted = $buffer_base + $buffer * scale * $buffer_sigma
      alter @m.xcell15.xm7.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
      let shifted = $select_base + $select * scale * $select_sigma
      alter @m.xcell15.xm8.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
      dc vforce $trip $top 5m
      if minimum(v(xcell15.q)) < 0.9 * $supply
        echo "error: the read cell lost its 1"
        quit 1
      end
      let read_current = abs(@m.xcell15.xm8.msky130_fd_pr__nfet_01v8[id])
      let keeper_current = abs(@m.xprecharge.xm2.msky130_fd_pr__pfet_01v8[id])
      let point_ratio = minimum(read_current / keeper_current)
      let read_at_trip = read_current[0]
      echo "read buffer $buffer, select $select: read current at trip $&read_at_trip A, ratio $&point_ratio"
      if point_ratio < $ratio
        set ratio = "$&point_ratio"
      end
    end
  end
end
echo "trip point $trip V"

* hold with the clock stopped low: the selected cell stores 0 with its
* read select on, and the other fifteen store 1 and then 0
set hold = 1e6
foreach value 1 0
  alterparam stored = $value
  alterparam selected = 0
  alterparam read_on = 1
  alterparam hold_resistance = 1e15
  reset
  tran 0.1n 500n 0 1n
  linearize v(rbl) v(xcell15.q)
  let last = length(v(rbl)) - 1
  let rbl_end = v(rbl)[last]
  let drift = abs(rbl_end - v(rbl)[last - 1000])
  let margin = (rbl_end - $trip) * 1000
  echo "cells storing $value, rbl $&rbl_end V, drift over the last 100 ns $&drift V"
  let selected_q = v(xcell15.q)[last]
  if selected_q > $supply / 2
    echo "error: the selected cell does not store 0"
    quit 1
  end
  if drift > 1m
    echo "error: rbl has not settled"
    quit 1
  end
  if margin < $hold
    set hold = "$&margin"
  end
end

echo keeper_ratio = $ratio
echo keeper_hold_mv = $hold
.endc
.end
