* Train summary on pulses of known peaks
* Peaks of 1.2, 1.1 and 1.15 V from 100, 200 and 300 ns, then 1.15, 1.1
* and 1.2 V from 400, 500 and 600 ns, each inside a 10 ns window of Set.
vavdd avdd 0 1.2
vset set 0 dc 0
rset set 0 1k
vpulse pulse 0 pwl(0 0 100n 0 100.1n 1.2 101n 1.2 101.1n 0 200n 0 200.1n 1.1 202n 1.1 202.1n 0 300n 0 300.1n 1.15 301n 1.15 301.1n 0 400n 0 400.1n 1.15 401n 1.15 401.1n 0 500n 0 500.1n 1.1 502n 1.1 502.1n 0 600n 0 600.1n 1.2 601n 1.2 601.1n 0)

.control
set num_threads=1
save v(avdd) v(pulse)
let run_length = 700n
let max_step = 1n
source benches/start.ctl
let t_next = 650n
source benches/advance.ctl

* widest in the middle, narrowest last, lowest peak in the middle
compose widths values 2n 3n 1n
compose rises values 99n 199n 299n
compose highs values 10n 10n 10n
source benches/pulses.ctl
let missing_a = missing
let narrowest_a = narrowest * 1e9
let widest_a = widest * 1e9
let lowest_a = lowest_peak
print missing_a narrowest_a widest_a lowest_a

* the same, in the other order
compose widths values 1n 3n 2n
compose rises values 399n 499n 599n
source benches/pulses.ctl
let missing_b = missing
let narrowest_b = narrowest * 1e9
let widest_b = widest * 1e9
let lowest_b = lowest_peak
print missing_b narrowest_b widest_b lowest_b

* a pulse missing
compose widths values 2n 0 1n
compose rises values 99n 199n 299n
source benches/pulses.ctl
let missing_c = missing
let narrowest_c = narrowest * 1e9
let widest_c = widest * 1e9
let lowest_c = lowest_peak
print missing_c narrowest_c widest_c lowest_c

* an empty peak window
compose highs values 10n 10n 0
source benches/pulses.ctl
let lowest_d = lowest_peak
print lowest_d
.endc
.end
