array_leakage: the array alone, every wordline low and every bitline at vdd

vsupply vdd 0 {vdd}
vground vss 0 0
vread_bitline rbl 0 {vdd}

* every row is written with ones and then with zeros, and each write is
* followed by a read that leaves rbl_mid of a 0 cell charged, as in use
vwrite wwl 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 42n 0 42.1n {vdd} 46n {vdd} 46.1n 0)
vread rwl 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0)
vwbl wbl 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 48n 0 48.1n {vdd})
vwblb wblb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 8n 0 8.1n {vdd})

xarray rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl
+ vdd vss weyline_array

.save i(vground) v(vdd) v(xarray.xr0c0.q) v(xarray.xr0c15.q) v(xarray.xr15c0.q)
+ v(xarray.xr15c15.q)
* KLU solves the array's matrix faster than the default, and gear keeps
* the trapezoidal rule's ringing out of the supply current
.option klu method=gear
* halving the bound on the time step moves array_ua by less than 0.2%
.tran 0.1n 80n 0 0.2n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null

* each figure is the later half of a 10 ns window, and the earlier half must agree
let ones_early = -99
let ones_current = -99
let zeros_early = -99
let zeros_current = -99
meas tran ones_early avg i(vground) from=30n to=35n > /dev/null
meas tran ones_current avg i(vground) from=35n to=40n > /dev/null
meas tran zeros_early avg i(vground) from=70n to=75n > /dev/null
meas tran zeros_current avg i(vground) from=75n to=80n > /dev/null
if ones_early < -1 or ones_current < -1 or zeros_early < -1 or zeros_current < -1
  echo "error: no supply current"
  quit 1
end
if abs(ones_current - ones_early) > 0.01 * abs(ones_current)
  echo "error: the current with ones stored has not settled"
  quit 1
end
if abs(zeros_current - zeros_early) > 0.01 * abs(zeros_current)
  echo "error: the current with zeros stored has not settled"
  quit 1
end

* the corner cells take the cell's four orientations
let failed = 0
let level = -99
meas tran level find v(xarray.xr0c0.q) at=40n > /dev/null
if level < supply / 2
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr0c15.q) at=40n > /dev/null
if level < supply / 2
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr15c0.q) at=40n > /dev/null
if level < supply / 2
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr15c15.q) at=40n > /dev/null
if level < supply / 2
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr0c0.q) at=80n > /dev/null
if level > supply / 2 or level < -1
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr0c15.q) at=80n > /dev/null
if level > supply / 2 or level < -1
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr15c0.q) at=80n > /dev/null
if level > supply / 2 or level < -1
  let failed = failed + 1
end
let level = -99
meas tran level find v(xarray.xr15c15.q) at=80n > /dev/null
if level > supply / 2 or level < -1
  let failed = failed + 1
end
if failed > 0
  echo "error: $&failed corner cell levels do not show the pattern written"
  quit 1
end

* cells leak on their own with the bitlines held, so a uniform pattern is the worst
let ones_ua = 1e6 * ones_current
let zeros_ua = 1e6 * zeros_current
let array_ua = ones_ua
if zeros_ua > ones_ua
  let array_ua = zeros_ua
end
echo "ones_ua = $&ones_ua"
echo "zeros_ua = $&zeros_ua"
echo "array_ua = $&array_ua"
.endc
.end
