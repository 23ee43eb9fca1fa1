* vppdet: VPP detector threshold on a slow rising ramp, at the corner's VDD and at both VDD ends
xdut VDD VSS VPP EN VPP_OK fuse_vppdet

* SUPPLIES
* VPP sits at VDD until 10 us, then rises to 3.6 V in 100 us (18 mV/us). EN is high from 2 to 115 us.
vdd VDD 0 {vdd}
vss VSS 0 0
vpp VPP 0 pwl(0 {vdd} 10u {vdd} 110u 3.6)
ven EN 0 pwl(0 0 2u 0 2.0002u {vdd} 115u {vdd} 115.0002u 0)

.tran 20n 125u
.control
set num_threads=1
save VDD VPP VPP_OK vpp#branch vdd#branch
* Supply 0 stands for the corner's own VDD.
foreach supply 0 1.62 1.98
  if $supply > 0
    alterparam vdd = $supply
    reset
  end
  run
  let vh = 0.5 * v(VDD)[0]
  meas tran trip_at when v(VPP_OK)=$&vh rise=1
  meas tran vpp_at_trip find v(VPP) at=$&trip_at
  meas tran ok_high max v(VPP_OK) from=4u to=10u
  meas tran ok_high_off max v(VPP_OK) from=116u to=125u
  meas tran i_off_vpp avg i(vpp) from=118u to=125u
  meas tran i_off_vdd avg i(vdd) from=118u to=125u
  let ok_at_vdd = ok_high gt vh
  let ok_when_disabled = ok_high_off gt vh
  let i_disabled = -1e9 * (i_off_vpp + i_off_vdd)
  echo supply $supply
  if $supply = 0
    let vpp_trip = vpp_at_trip
    print vpp_trip
  end
  if $supply = 1.62
    let vpp_trip_vdd_low = vpp_at_trip
    print vpp_trip_vdd_low
  end
  if $supply = 1.98
    let vpp_trip_vdd_high = vpp_at_trip
    print vpp_trip_vdd_high
  end
  print ok_at_vdd ok_when_disabled i_disabled
end
.endc
.end
