divider bench with a net named by schematic path
vin in 0 1
xdut in out vdd 0 amp
rdd vdd 0 1k
.control
op
let v_mid = v([[net xdut.xcore.n1]])
echo "mid_v = $&v_mid"
foreach d [[dev xdut.xcore.xm1]]
  echo "finger $d"
end
.endc
.end
