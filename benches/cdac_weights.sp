* cdac_weights  Bit weights of the cdac from top-plate steps

*------------------------------------------------------------------------------
* supplies and references
*------------------------------------------------------------------------------
VDD   vdda_s  0 {vdd}
RDD   vdda_s  vdda 1
VSS   vssa    0 0
VREFP vrefp_s 0 1.2
RREFP vrefp_s vrefp 10
VREFN vrefn_s 0 0.4
RREFN vrefn_s vrefn 10
VCM   vcm_s   0 0.8
RCM   vcm_s   vcm 10

* The top plates float. These leaks only set the operating point, with a
* time constant of about a second.
RTOPP topp vcm 1T
RTOPN topn vcm 1T

*------------------------------------------------------------------------------
* controls
*------------------------------------------------------------------------------
* One bit a step, every 100 ns from bit 8 down to the terminating unit, each
* moving the P side to vrefp and the N side to vrefn.
VSWP8  swp8  0 pwl(0 0 100n 0 100.2n {vdd})
VSWP7  swp7  0 pwl(0 0 200n 0 200.2n {vdd})
VSWP6  swp6  0 pwl(0 0 300n 0 300.2n {vdd})
VSWP5  swp5  0 pwl(0 0 400n 0 400.2n {vdd})
VSWP4  swp4  0 pwl(0 0 500n 0 500.2n {vdd})
VSWP3  swp3  0 pwl(0 0 600n 0 600.2n {vdd})
VSWP2  swp2  0 pwl(0 0 700n 0 700.2n {vdd})
VSWP1  swp1  0 pwl(0 0 800n 0 800.2n {vdd})
VSWP0  swp0  0 pwl(0 0 900n 0 900.2n {vdd})
VSWH   swh   0 pwl(0 0 1000n 0 1000.2n {vdd})
VSWN8  swn8  0 0
VSWN7  swn7  0 0
VSWN6  swn6  0 0
VSWN5  swn5  0 0
VSWN4  swn4  0 0
VSWN3  swn3  0 0
VSWN2  swn2  0 0
VSWN1  swn1  0 0
VSWN0  swn0  0 0

*------------------------------------------------------------------------------
* device under test
*------------------------------------------------------------------------------
.include $ROOT/spice/cdac.spice
* The MSB switches are drawn inside refnet, so their schematic is read here.
.include $ROOT/build/xschem/cdac_sw_b8.spice
Xdut vdda vssa vrefp vcm vrefn topp topn botp8 botn8
+ swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 swh cdac
* MSB switches, which sit in refnet
Xswp vdda vssa vrefp vcm vrefn swp8 swn8 botp8 cdac_sw_b8
Xswn vdda vssa vrefp vcm vrefn swn8 swp8 botn8 cdac_sw_b8

.control
set num_threads=1
save v(topp) v(topn)
tran 1n 1.1u
linearize v(topp) v(topn)

* top plates 1 ns before each step, on the 1 ns grid

let p0 = v(topp)[99]
let n0 = v(topn)[99]
let p1 = v(topp)[199]
let n1 = v(topn)[199]
let p2 = v(topp)[299]
let n2 = v(topn)[299]
let p3 = v(topp)[399]
let n3 = v(topn)[399]
let p4 = v(topp)[499]
let n4 = v(topn)[499]
let p5 = v(topp)[599]
let n5 = v(topn)[599]
let p6 = v(topp)[699]
let n6 = v(topn)[699]
let p7 = v(topp)[799]
let n7 = v(topn)[799]
let p8 = v(topp)[899]
let n8 = v(topn)[899]
let p9 = v(topp)[999]
let n9 = v(topn)[999]
let p10 = v(topp)[1099]
let n10 = v(topn)[1099]

* steps, normalised to 512 units on the P side and 511 on the N side
let step_p8 = p1 - p0
let step_n8 = n0 - n1
let step_p7 = p2 - p1
let step_n7 = n1 - n2
let step_p6 = p3 - p2
let step_n6 = n2 - n3
let step_p5 = p4 - p3
let step_n5 = n3 - n4
let step_p4 = p5 - p4
let step_n4 = n4 - n5
let step_p3 = p6 - p5
let step_n3 = n5 - n6
let step_p2 = p7 - p6
let step_n2 = n6 - n7
let step_p1 = p8 - p7
let step_n1 = n7 - n8
let step_p0 = p9 - p8
let step_n0 = n8 - n9
let step_ph = p10 - p9
let total_p = step_p8 + step_p7 + step_p6 + step_p5 + step_p4 + step_p3 + step_p2 + step_p1 + step_p0 + step_ph
let total_n = step_n8 + step_n7 + step_n6 + step_n5 + step_n4 + step_n3 + step_n2 + step_n1 + step_n0
let weight_b8 = floor(5120 * step_p8 / total_p + 0.5) / 10
let weight_b7 = floor(5120 * step_p7 / total_p + 0.5) / 10
let weight_b6 = floor(5120 * step_p6 / total_p + 0.5) / 10
let weight_b5 = floor(5120 * step_p5 / total_p + 0.5) / 10
let weight_b4 = floor(5120 * step_p4 / total_p + 0.5) / 10
let weight_b3 = floor(5120 * step_p3 / total_p + 0.5) / 10
let weight_b2 = floor(5120 * step_p2 / total_p + 0.5) / 10
let weight_b1 = floor(5120 * step_p1 / total_p + 0.5) / 10
let weight_b0 = floor(5120 * step_p0 / total_p + 0.5) / 10
let weight_h = floor(5120 * step_ph / total_p + 0.5) / 10
let weight_n_b8 = floor(5110 * step_n8 / total_n + 0.5) / 10
let weight_n_b7 = floor(5110 * step_n7 / total_n + 0.5) / 10
let weight_n_b6 = floor(5110 * step_n6 / total_n + 0.5) / 10
let weight_n_b5 = floor(5110 * step_n5 / total_n + 0.5) / 10
let weight_n_b4 = floor(5110 * step_n4 / total_n + 0.5) / 10
let weight_n_b3 = floor(5110 * step_n3 / total_n + 0.5) / 10
let weight_n_b2 = floor(5110 * step_n2 / total_n + 0.5) / 10
let weight_n_b1 = floor(5110 * step_n1 / total_n + 0.5) / 10
let weight_n_b0 = floor(5110 * step_n0 / total_n + 0.5) / 10
echo "weight_b8 = $&weight_b8"
echo "weight_b7 = $&weight_b7"
echo "weight_b6 = $&weight_b6"
echo "weight_b5 = $&weight_b5"
echo "weight_b4 = $&weight_b4"
echo "weight_b3 = $&weight_b3"
echo "weight_b2 = $&weight_b2"
echo "weight_b1 = $&weight_b1"
echo "weight_b0 = $&weight_b0"
echo "weight_h = $&weight_h"
echo "weight_n_b8 = $&weight_n_b8"
echo "weight_n_b7 = $&weight_n_b7"
echo "weight_n_b6 = $&weight_n_b6"
echo "weight_n_b5 = $&weight_n_b5"
echo "weight_n_b4 = $&weight_n_b4"
echo "weight_n_b3 = $&weight_n_b3"
echo "weight_n_b2 = $&weight_n_b2"
echo "weight_n_b1 = $&weight_n_b1"
echo "weight_n_b0 = $&weight_n_b0"
.endc
.end
