* dac: one side of the binary cap_cmim array, 127 switched units, no dummy
* The top-plate parasitic (comparator pair, sampler, routing) takes the place
* of the usual dummy unit, so the array's full range stays at +/-vref.

* unit: 3.6 um square cap_cmim, 1.5 fF/um2 x 12.96 um2 + 40 aF/um x 14.4 um = 20.0 fF
.subckt dac_unit top bot
xc top bot cap_cmim w=3.6u l=3.6u
.ends dac_unit

* binary tree of separate instances, so every unit draws its own mismatch
.subckt dac_2u top bot
xa top bot dac_unit
xb top bot dac_unit
.ends dac_2u

.subckt dac_4u top bot
xa top bot dac_2u
xb top bot dac_2u
.ends dac_4u

.subckt dac_8u top bot
xa top bot dac_4u
xb top bot dac_4u
.ends dac_8u

.subckt dac_16u top bot
xa top bot dac_8u
xb top bot dac_8u
.ends dac_16u

.subckt dac_32u top bot
xa top bot dac_16u
xb top bot dac_16u
.ends dac_32u

.subckt dac_64u top bot
xa top bot dac_32u
xb top bot dac_32u
.ends dac_64u

.subckt dac top bot1 bot2 bot3 bot4 bot5 bot6 bot7
x1 top bot1 dac_64u
x2 top bot2 dac_32u
x3 top bot3 dac_16u
x4 top bot4 dac_8u
x5 top bot5 dac_4u
x6 top bot6 dac_2u
x7 top bot7 dac_unit

* top-plate routing over the array
cwire top 0 8f
.ends dac
