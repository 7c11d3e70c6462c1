* cross-coupled sky130_fd_sc_hd__inv_1 pair, included by a per-corner top deck
.param load=2f offset=1e-3 balance={supply/2}

vsupply supply 0 {supply}

* trip point
xtied tied 0 0 supply supply tied sky130_fd_sc_hd__inv_1

* latch under test
xleft right 0 0 supply supply left sky130_fd_sc_hd__inv_1
xright left 0 0 supply supply right sky130_fd_sc_hd__inv_1
cleft left 0 {load}
cright right 0 {load}
* Without uic the .ic values only hold the two nodes during the initial
* operating point, so the supply and the body nodes start settled.
.ic v(left)={balance+offset} v(right)={balance-offset}

* Copy of the latch held at the balance point with opposite AC drive. Its
* admittance gives the node capacitance with the gate-drain coupling seen
* at the full differential swing, which adding up device caps would miss.
xprobeleft probe_right 0 0 supply supply probe_left sky130_fd_sc_hd__inv_1
xproberight probe_left 0 0 supply supply probe_right sky130_fd_sc_hd__inv_1
cprobeleft probe_left 0 {load}
cproberight probe_right 0 {load}
vprobeleft probe_left 0 dc {balance} ac 1 0
vproberight probe_right 0 dc {balance} ac 1 180

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.csparam supply={supply}

.control
echo "result threads $num_threads"

* trip point
save tied
op
let balance_found = v(tied)
set balance = "$&balance_found"
echo "result balance $balance"
destroy all
alterparam balance = $balance
reset

* small-signal check
save tied
op
let gm_sum = @m.xtied.x0.msky130_fd_pr__nfet_01v8[gm] + @m.xtied.x1.msky130_fd_pr__pfet_01v8_hvt[gm]
let gds_sum = @m.xtied.x0.msky130_fd_pr__nfet_01v8[gds] + @m.xtied.x1.msky130_fd_pr__pfet_01v8_hvt[gds]
set gm_sum = "$&gm_sum"
set gds_sum = "$&gds_sum"
destroy all
save vprobeleft#branch
ac lin 1 1e6 1e6
let admittance = -i(vprobeleft)
let c_node = imag(admittance) / (2 * pi * 1e6)
let g_node = real(admittance)
set c_node = "$&c_node"
set g_node = "$&g_node"
destroy all
echo "result smallsignal $gm_sum $gds_sum $c_node $g_node"

* window from the small-signal tau
let tau_guess = $c_node / ($gm_sum - $gds_sum)
let tstep = tau_guess / 50
let tstop = tau_guess * 50
set tstep = "$&tstep"
set tstop = "$&tstop"
let high = 0.9 * supply
let low = 0.1 * supply
set high = "$&high"
set low = "$&low"
echo "result window $tstep $tstop $high $low"

* resolution time against offset
set numdgt=10
foreach offset 1e-3 1e-4 1e-5 1e-6 1e-7
  alterparam offset = $offset
  reset
  save left right
  tran $tstep $tstop
  meas tran left_time when v(left)=$high rise=1
  meas tran right_time when v(right)=$low fall=1
  echo "result point $offset"
  let result_left = left_time
  let result_right = right_time
  print result_left result_right
  destroy all
end
.endc
