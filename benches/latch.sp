korrmac latch trip point with kickback through the threshold source

.param vth=1.0
.param span=20m step=0.5m period=400n tclk=250n
.param legs={floor(2*span/step + 0.5)}
.param tstop={(2*legs+1)*period}
.csparam period={period}
.csparam tclk={tclk}
.csparam span={span}
.csparam step={step}
.csparam legs={legs}
.csparam tstop={tstop}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vidd vdd vddl 0

* threshold behind 10 kOhm with the cell's 1 pF of decoupling
vth sth 0 {vth}
rth sth inn 10k
xcth inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* integrator stand-in, 1 kOhm and 2 pF
* The staircase goes up from -span to +span and back, one step per strobe. Each step
* is a 2 ns ramp at the start of its period, 250 ns before the strobe.
bint sint 0 v={vth - span + step*((legs - abs(floor(time/period) - 1 - legs))
+ + ((legs - abs(floor(time/period) - legs)) - (legs - abs(floor(time/period) - 1 - legs)))
+ * min((time - floor(time/period)*period)/2n, 1))}
rint sint inp 1k
xcint inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* strobe through a kit buffer
vclk clks 0 pulse(0 {vdd} {tclk} 2n 2n 98n {period})
rclk clks clka 100
xbclk clka 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdut vddl 0 inp inn clk q qb korrmac_latch

* next-stage loads
xlq q 0 0 vdd vdd qo sky130_fd_sc_hd__buf_1
xlqb qb 0 0 vdd vdd qbo sky130_fd_sc_hd__buf_1

.options reltol=1e-4
.control
set num_threads=1
save clk q qb sint sth inn inp vidd#branch
tran 1n $&tstop

* decision after every strobe, read in the hold just before the next step
linearize q
let legs_n = floor(legs + 0.5)
let strobes = 2*legs_n + 1
let decision = vector(strobes)
let k = 0
while k lt strobes - 0.5
  let index = floor(((k + 1)*period - 5n)/1n + 0.5)
  if index gt length(q) - 1
    let index = length(q) - 1
  end
  let decision[k] = v(q)[index] gt vdd/2
  let k = k + 1
end

* first strobe of each leg that decides the other way
let rise_at = -1
let fall_at = -1
let flips = 0
let k = 1
while k lt strobes - 0.5
  if decision[k] ne decision[k - 1]
    let flips = flips + 1
    if k lt legs_n + 0.5
      let rise_at = k
    else
      let fall_at = k
    end
  end
  let k = k + 1
end
let staircase_ok = decision[0] eq 0 and decision[legs_n] eq 1 and decision[strobes - 1] eq 0 and flips eq 2 and rise_at gt 0 and fall_at gt 0
set rise_at = $&rise_at
set fall_at = $&fall_at
set staircase_ok = $&staircase_ok

setplot tran1
if $staircase_ok eq 0
  echo "latch: the staircase does not flip the latch exactly once on each leg"
  quit 1
end
let failures = 0
let legs_n = floor(legs + 0.5)
let rise_at = $rise_at
let fall_at = $fall_at

* trip halfway between the last strobe of one decision and the first of the other
let trip_mv = 1e3*(-span + step*(rise_at + 2*legs_n - fall_at)/2)
let hysteresis_mv = 1e3*step*(rise_at + fall_at - 2*legs_n - 1)

* decision time at the first strobe past the trip on each leg
let half = vdd/2
let settled = 0.9*vdd
let start_up = rise_at*period
let start_down = fall_at*period
let clk_up = -1
let q_up = -1
let clk_down = -1
let qb_down = -1
meas tran clk_up when v(clk)=$&half rise=1 td=$&start_up
meas tran q_up when v(q)=$&settled rise=1 td=$&start_up
meas tran clk_down when v(clk)=$&half rise=1 td=$&start_down
meas tran qb_down when v(qb)=$&settled rise=1 td=$&start_down
if clk_up lt 0 or q_up lt 0 or clk_down lt 0 or qb_down lt 0
  echo "latch: a decision-time measure failed"
  let failures = failures + 1
end
let decide_ns = 1e9*q_up - 1e9*clk_up
if qb_down - clk_down gt q_up - clk_up
  let decide_ns = 1e9*qb_down - 1e9*clk_down
end

* kickback on the threshold and idle current, both at the rising trip
let strobe_end = start_up + tclk + 100n
let idle_from = start_up + 50n
let idle_to = start_up + tclk - 10n
let kickback = v(sth) - v(inn)
let kick = -1
let idle = -1
meas tran kick max kickback from=$&start_up to=$&strobe_end
meas tran idle avg i(vidd) from=$&idle_from to=$&idle_to
if kick lt 0 or idle eq -1
  echo "latch: a kickback or idle-current measure failed"
  let failures = failures + 1
end
let kick_mv = 1e3*kick
let idle_na = 1e9*idle

if failures gt 0
  echo "latch: $&failures check(s) failed"
  quit 1
end
echo "trip_mv = $&trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decide_ns = $&decide_ns"
echo "kick_mv = $&kick_mv"
echo "idle_na = $&idle_na"
.endc

.end
