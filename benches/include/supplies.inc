* supplies and the bench bias current
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
ibias vdd ibias 20u
