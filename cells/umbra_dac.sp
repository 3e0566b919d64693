* umbra_dac: one side of the binary cap_cmim array, 127 switched units, no dummy
* The top-plate parasitic (comparator pair, sampler, routing) takes the place
* of the usual dummy unit. Every step is short by (Cp - 1 unit) / 128 of its
* ideal value, so the unit is sized to keep Cp under two units at every corner.

* unit: 4.2 um square cap_cmim, 1.5 fF/um2 x 17.64 um2 + 40 aF/um x 16.8 um = 27.1 fF
.subckt umbra_dac_unit top bot
xc top bot cap_cmim w=4.2u l=4.2u
.ends umbra_dac_unit

* binary tree of separate instances, so every unit draws its own mismatch
.subckt umbra_dac_2u top bot
xa top bot umbra_dac_unit
xb top bot umbra_dac_unit
.ends umbra_dac_2u

.subckt umbra_dac_4u top bot
xa top bot umbra_dac_2u
xb top bot umbra_dac_2u
.ends umbra_dac_4u

.subckt umbra_dac_8u top bot
xa top bot umbra_dac_4u
xb top bot umbra_dac_4u
.ends umbra_dac_8u

.subckt umbra_dac_16u top bot
xa top bot umbra_dac_8u
xb top bot umbra_dac_8u
.ends umbra_dac_16u

.subckt umbra_dac_32u top bot
xa top bot umbra_dac_16u
xb top bot umbra_dac_16u
.ends umbra_dac_32u

.subckt umbra_dac_64u top bot
xa top bot umbra_dac_32u
xb top bot umbra_dac_32u
.ends umbra_dac_64u

.subckt umbra_dac top bot1 bot2 bot3 bot4 bot5 bot6 bot7
x1 top bot1 umbra_dac_64u
x2 top bot2 umbra_dac_32u
x3 top bot3 umbra_dac_16u
x4 top bot4 umbra_dac_8u
x5 top bot5 umbra_dac_4u
x6 top bot6 umbra_dac_2u
x7 top bot7 umbra_dac_unit

* top-plate routing over the array
cwire top 0 8f
.ends umbra_dac
