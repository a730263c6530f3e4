* Comparator noise bench
.include cells/bias.spice
.include cells/loaded/comparator_loaded.spice

.param vth=0.2625

* supply
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* bias current sink at 5 uA
IBIAS ibias 0 5u
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS vdd 0 ibias vbp vbpc vbn bias

* threshold input
* Keep RREF silent, so that the figure is the comparator's own noise and not
* that of the bench's VREF network, which is given apart from it.
VREF ref 0 {vth}
RREF ref inm 5k noisy=0
CREF inm 0 1p

* hold-node input, the noise analysis's input source
VIN inp 0 {vth} ac 1

XCMP vdd 0 vbp vbn inp inm out comparator_loaded

* load as in the stages
COUT out 0 5f
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* The sources are DC, as .noise needs an operating point. A failed operating point
* would silently become a transient one, so rows hold node Z and the IBIAS pin.
.control
set num_threads=1

* low-range threshold
* Move VIN to the comparator's own switching point, where node Z crosses
* half the supply, so that node Y sits in its linear range for .noise.
dc vin 0.2425 0.2825 10u
let half = v(vdd)[0]/2
meas dc switch_low find v(inp) when v(xcmp.z)=$&half rise=1
let offset_low_mv = (switch_low - 0.2625)*1e3
print offset_low_mv
alter vin dc = $&switch_low
op
let z_error_low_mv = abs(v(xcmp.z) - v(vdd)/2)*1e3
let ibias_pin_low_v = v(ibias)
print z_error_low_mv ibias_pin_low_v

* The comparator decides 18 to 36 ns after its input crosses the threshold
* and averages its input over about that time. A window of 20 ns, near the
* fastest decision, has a noise bandwidth of 1/(2 x 20 ns) = 25 MHz, the
* upper limit. The lower limit of 10 Hz lies below a low-range frame at
* 1 kcps (144 ms), so slower noise acts on a frame as offset.
noise v(xcmp.y) vin dec 20 10 25meg
let noise_low_uv = inoise_total*1e6
print noise_low_uv

* spot densities
* meas does not read a noise plot, so take points 40 and 100 of the sweep,
* which are 1 kHz and 1 MHz at 20 points a decade from 10 Hz.
setplot previous
let density_low_1khz_nv = inoise_spectrum[40]*1e9
let density_low_1mhz_nv = inoise_spectrum[100]*1e9
print density_low_1khz_nv density_low_1mhz_nv

* high-range threshold
alter vref dc = 0.5625
dc vin 0.5425 0.5825 10u
let half = v(vdd)[0]/2
meas dc switch_high find v(inp) when v(xcmp.z)=$&half rise=1
let offset_high_mv = (switch_high - 0.5625)*1e3
print offset_high_mv
alter vin dc = $&switch_high
op
let z_error_high_mv = abs(v(xcmp.z) - v(vdd)/2)*1e3
let ibias_pin_high_v = v(ibias)
print z_error_high_mv ibias_pin_high_v

noise v(xcmp.y) vin dec 20 10 25meg
let noise_high_uv = inoise_total*1e6
print noise_high_uv

setplot previous
let density_high_1khz_nv = inoise_spectrum[40]*1e9
let density_high_1mhz_nv = inoise_spectrum[100]*1e9
print density_high_1khz_nv density_high_1mhz_nv
.endc
.end
