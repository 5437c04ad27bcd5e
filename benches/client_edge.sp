galvoltwatch client reset synchroniser on a supply switched on from 0 V
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* 0 V to the corner's supply {vdd} in one edge, from 20 ns up to 2 us. Each run
* ends 8 us after the edge starts, before the shortest release delay allowed.
.param edge = 20n
vsupply supply 0 pwl(0 0 {edge} {vdd})
rsupply supply vdd 10

* CLOCK
* 2 MHz from t = 0, scaled to VDD and buffered on it. A clock of full swing on
* a buffer fed from 0.4 V drove the buffer's output above VDD.
vphase phase 0 pulse(0 1 100n 1n 1n 249n 500n)
bclock clock_src 0 v = v(phase)*v(vdd)
xclock clock clock_src vdd 0 sg13g2_buf_1

* SYNCHRONISER
xsync1 sync1 sync1_n clock vdd rst_n vdd 0 sg13g2_dfrbp_1
xsync2 sync sync_n clock sync1 rst_n vdd 0 sg13g2_dfrbp_1
xsync_load sync_load sync vdd 0 sg13g2_buf_1

.control
save v(vdd) v(rst_n) v(sync)

* The shortest edge is the shortest of the list after which every longer edge
* also keeps RST_N under 10% of VDD.
set shortest = 0
set held = 1
foreach edge_ns 2000 1000 500 200 100 50 20
  let edge_s = $edge_ns*1e-9
  alterparam edge = $&edge_s
  reset
  tran 0.5n 8u 0 5n
  meas tran t_half_volt when v(vdd)=0.5 rise=1
  let rstn_share = 100*v(rst_n)/(abs(v(vdd))+1e-9)
  let sync_share = 100*v(sync)/(abs(v(vdd))+1e-9)
  meas tran rstn_peak max rstn_share from=$&t_half_volt to=8u
  meas tran sync_peak max sync_share from=$&t_half_volt to=8u
  echo "rstn_edge_pct_$edge_ns = $&rstn_peak"
  echo "sync_edge_pct_$edge_ns = $&sync_peak"
  if $held and rstn_peak lt 10
    set shortest = $edge_ns
  else
    set held = 0
  end
  destroy all
end
echo "shortest_edge_ns = $shortest"
.endc
.end
