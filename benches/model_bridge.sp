bridge and pin clamps on the antenna fixture, VDD held on a grid, one amplitude

.include header.spice
.include cells.spice
.param vpp=4.5 fc=915e6 rroute=0.185 vlow=0.2 vhigh=2.6 vstep=0.1 tsettle=15n
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam vstep={vstep}
.csparam tsettle={tsettle}

* fixture of the carrier testbenches, without the logic
bemf emf1 emf2 v = 0.5*vpp*sin(2*pi*fc*time)
rsource1 emf1 rf1 100
rsource2 emf2 rf2 100
cpad1 rf1 0 0.1p
cpad2 rf2 0 0.1p
rroute1 rf1 core1 {rroute}
rroute2 rf2 core2 {rroute}

xbridge core1 core2 vdd 0 bridge
xclamp1 core1 vdd 0 pinclamp
xclamp2 core2 vdd 0 pinclamp
vhold vdd 0 dc 1

* Each point starts from its own operating point with the carrier at zero. The pins and wells
* settle within a few periods, and the mean is taken over the last ten.
.control
save i(vhold)
let supply = vlow
while supply le vhigh + 1e-6
  alter vhold dc = supply
  tran 20p $&tsettle 0 21.8p
  let from = tsettle - 10/915e6
  meas tran bridge_a avg i(vhold) from=$&from to=$&tsettle
  echo "point $&supply $&bridge_a"
  destroy all
  let supply = supply + vstep
end
.endc
.end
