* suwa-vref noise: output noise of the filtered VREF in normal mode
* ----------------------------------------------------------------------
* noise.sp    Noise density and integrated noise at code 16
* ----------------------------------------------------------------------
* The core alone at code 16 with fast_settle low, so that the
* pseudo-resistor and the MIM capacitor filter vref_raw, into the same
* load as the psrr bench. Two .noise runs share the operating point:
* 0.1 to 10 Hz, the band in which a reference's flicker noise is quoted,
* and 10 Hz to 10 MHz. Each gives its integrated output noise, and the
* second the density at 10 Hz, 1 kHz and 100 kHz. The supply is the
* noise input, so the input-referred figures are not used. Both spectra are
* written out for the datasheet's curve. The default sparse solver is
* kept: KLU breaks .noise. No row judges these figures.

.include spice/vref_core.sp
.option gmin=1e-15

* ---------------------------------------------------------------------
* Supply and core, code 16, normal mode
* ---------------------------------------------------------------------
vsup  vs  0 dc {vdd} ac 1
rsup  vs  vdd 10
xcore vdd 0 vref vraw vptat 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref_core
xload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* 0.1 to 10 Hz
noise v(vref) vsup dec 20 0.1 10
setplot noise2
let noise_01_10hz_uv = onoise_total*1e6
echo "noise_01_10hz_uv = $&noise_01_10hz_uv"
setplot noise1
wrdata noise_low.txt onoise_spectrum

* 10 Hz to 10 MHz
noise v(vref) vsup dec 20 10 10meg
setplot noise4
let noise_10hz_10mhz_uv = onoise_total*1e6
echo "noise_10hz_10mhz_uv = $&noise_10hz_10mhz_uv"
setplot noise3
wrdata noise_high.txt onoise_spectrum

* densities at the grid points nearest 10 Hz, 1 kHz and 100 kHz
let f = real(frequency)
let e10 = abs(ln(f/10))
let e1k = abs(ln(f/1e3))
let e100k = abs(ln(f/1e5))
let k = 0
while k < length(f)
  if e10[k] = vecmin(e10)
    let noise_10hz_nv = onoise_spectrum[k]*1e9
  end
  if e1k[k] = vecmin(e1k)
    let noise_1khz_nv = onoise_spectrum[k]*1e9
  end
  if e100k[k] = vecmin(e100k)
    let noise_100khz_nv = onoise_spectrum[k]*1e9
  end
  let k = k+1
end
echo "noise_10hz_nv = $&noise_10hz_nv"
echo "noise_1khz_nv = $&noise_1khz_nv"
echo "noise_100khz_nv = $&noise_100khz_nv"
.endc
.end
