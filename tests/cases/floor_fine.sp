floor_fine: products of 100 uV that move by a tenth with the step halved and by a thousandth with the settling time doubled
.param settle=3u step=20p
.options reltol=1e-6
vlower lower 0 {1e-4 * (1 + 0.001 * (settle / 3e-6 - 1) + 0.1 * (2e-11 / step - 1))}
vupper upper 0 {1e-4 * (1 + 0.001 * (settle / 3e-6 - 1) + 0.1 * (2e-11 / step - 1))}
rlower lower 0 1k
rupper upper 0 1k
.control
op
let im3_lower_v = v(lower)
let im3_upper_v = v(upper)
let im3_lower_deg = 10
let im3_upper_deg = -20
print im3_lower_v im3_upper_v im3_lower_deg im3_upper_deg
.endc
.end
