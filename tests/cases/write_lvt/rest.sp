vrest_w2 wwl2 0 {vdd}
vrest_w3 wwl3 0 {vdd}
vrest_w4 wwl4 0 {vdd}
vrest_w5 wwl5 0 {vdd}
vrest_w6 wwl6 0 {vdd}
vrest_w7 wwl7 0 {vdd}
vrest_r0 rwl0 0 {vdd}
vrest_r1 rwl1 0 {vdd}
vrest_r2 rwl2 0 {vdd}
vrest_r3 rwl3 0 {vdd}
vrest_r4 rwl4 0 {vdd}
vrest_r5 rwl5 0 {vdd}
vrest_r6 rwl6 0 {vdd}
vrest_r7 rwl7 0 {vdd}
vrest_b1 wbl1 0 0
vrest_b2 wbl2 0 0
vrest_b3 wbl3 0 0
vrest_b4 wbl4 0 0
vrest_b5 wbl5 0 0
vrest_b6 wbl6 0 0
vrest_b7 wbl7 0 0
