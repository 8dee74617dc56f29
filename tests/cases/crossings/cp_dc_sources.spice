* test input: the source lines of cp_dc that set the pump code, default code 01
vdd vdd 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vcpen cp_en 0 {vdd}
