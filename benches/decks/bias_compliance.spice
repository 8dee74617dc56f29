bias output current against port voltage, 0.5 V to vdd - 0.3 V
.include "@HEADER@"
.include "@NETLIST@"

vsupply vdd 0 {vdd}
vpd pd 0 0
vport port 0 1
vmeter_cp port cp 0
vmeter_v2i port v2i 0
vmeter_track port track 0
vmeter_range port range 0
xbias pd cp v2i track range vdd 0 bias

.control
let top = @vsupply[dc] - 0.3
dc vport 0.5 $&top 0.01
foreach name cp v2i track range
  let current = i(vmeter_$name)
  let spread = 100 * (vecmax(current) - vecmin(current)) / mean(current)
  echo "compliance_{$name}_pct = $&spread"
end
.endc
.end
