* SUPPLIES
* Zero-volt sources read the analog supply and the reference current.
vsupply vdd 0 {vdd}
vanalog vdd vdda_s 0
rvdda vdda_s vdda 1
rvddd vdd vddd 1
vref_src vref_s 0 {vref}
vreference vref_s vref_m 0
rref vref_m vref 100

