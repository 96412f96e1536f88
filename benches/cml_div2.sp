* CML divide-by-2 bench
.include header.spice
.include cells.spice
.options method=trap

.param fghz=3.2
.param vcm={vdd/2}
.param apk=0.55
.param enable=1

* supplies, one ammeter on the divider
V1 vdd 0 {vdd}
Vmdiv vdd vdd_div 0

* tank-like source, 175 ohm per side
Vtp tp 0 sin({vcm} {apk} {fghz*1e9} 0 0 0)
Vtn tn 0 sin({vcm} {apk} {fghz*1e9} 0 0 180)
Rtp tp ckp 175
Rtn tn ckn 175

* enable
Ven en 0 {enable*vdd}

* bias outputs modeled as 20 uA current sources
Iibdiv vdd ibdiv 20u
Iibd vdd ibd 20u

* divider into its buffer, buffer into a TSPC-like load
Xdiv vdd_div 0 ckp ckn outp outn ibdiv en cml_div2
Xbuf vdd 0 outp outn 0 ibd vdd outd c2c
Cld outd 0 10f $ TSPC clock input estimate

.control
set num_threads=1

* Measure swing and current at 3.2 GHz
echo "progress: dividing 3.2 GHz with swing and current"
tran 5.2p 6n 0
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
let vdiff = v(outp) - v(outn)
meas tran swing_max max vdiff from=3n to=6n
meas tran swing_min min vdiff from=3n to=6n
meas tran idiv avg i(Vmdiv) from=3.125n to=5.625n
meas tran dr1 when vdiff=0 rise=1 td=3n
meas tran dr5 when vdiff=0 rise=5 td=3n
let iclk = (v(tp) - v(ckp))/175
let vclk = v(ckp) - vsup/2
meas tran iclk_rms rms iclk from=3.125n to=5.625n
meas tran vclk_rms rms vclk from=3.125n to=5.625n
let clock_load_ff = 1e15*iclk_rms/(2*pi*3.2e9*vclk_rms)
let fout_ghz = 4e-9/(dr5 - dr1)
let swing_diff_pp_v = swing_max - swing_min
let i_div_ma = idiv*1e3
let p_div_mw = idiv*vsup*1e3
echo "fout_ghz = $&fout_ghz"
echo "swing_diff_pp_v = $&swing_diff_pp_v"
echo "i_div_ma = $&i_div_ma"
echo "p_div_mw = $&p_div_mw"
echo "clock_load_ff = $&clock_load_ff"

* Count output edges over the last 5 ns at each input frequency
set halfv = "$&half"
set lowest = 0
set highest = 0
echo "progress: dividing 1.0 GHz"
alterparam fghz=1.0
reset
tran 0.01667n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_1g0_ghz = abs(flips - 1.0e9*span) lt 1.5
let buffer_follows_1g0_ghz = abs(cflips - flips) le 1
echo "divides_1g0_ghz = $&divides_1g0_ghz"
echo "buffer_follows_1g0_ghz = $&buffer_follows_1g0_ghz"
if divides_1g0_ghz
  if $lowest = 0
    set lowest = 1.0
  end
  set highest = 1.0
end

echo "progress: dividing 1.6 GHz"
alterparam fghz=1.6
reset
tran 0.01042n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_1g6_ghz = abs(flips - 1.6e9*span) lt 1.5
let buffer_follows_1g6_ghz = abs(cflips - flips) le 1
echo "divides_1g6_ghz = $&divides_1g6_ghz"
echo "buffer_follows_1g6_ghz = $&buffer_follows_1g6_ghz"
if divides_1g6_ghz
  if $lowest = 0
    set lowest = 1.6
  end
  set highest = 1.6
end

echo "progress: dividing 2.2 GHz"
alterparam fghz=2.2
reset
tran 0.007576n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_2g2_ghz = abs(flips - 2.2e9*span) lt 1.5
let buffer_follows_2g2_ghz = abs(cflips - flips) le 1
echo "divides_2g2_ghz = $&divides_2g2_ghz"
echo "buffer_follows_2g2_ghz = $&buffer_follows_2g2_ghz"
if divides_2g2_ghz
  if $lowest = 0
    set lowest = 2.2
  end
  set highest = 2.2
end

echo "progress: dividing 2.7 GHz"
alterparam fghz=2.7
reset
tran 0.006173n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_2g7_ghz = abs(flips - 2.7e9*span) lt 1.5
let buffer_follows_2g7_ghz = abs(cflips - flips) le 1
echo "divides_2g7_ghz = $&divides_2g7_ghz"
echo "buffer_follows_2g7_ghz = $&buffer_follows_2g7_ghz"
if divides_2g7_ghz
  if $lowest = 0
    set lowest = 2.7
  end
  set highest = 2.7
end

echo "progress: dividing 3.2 GHz"
alterparam fghz=3.2
reset
tran 0.005208n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_3g2_ghz = abs(flips - 3.2e9*span) lt 1.5
let buffer_follows_3g2_ghz = abs(cflips - flips) le 1
echo "divides_3g2_ghz = $&divides_3g2_ghz"
echo "buffer_follows_3g2_ghz = $&buffer_follows_3g2_ghz"
if divides_3g2_ghz
  if $lowest = 0
    set lowest = 3.2
  end
  set highest = 3.2
end

echo "progress: dividing 3.9 GHz"
alterparam fghz=3.9
reset
tran 0.004274n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_3g9_ghz = abs(flips - 3.9e9*span) lt 1.5
let buffer_follows_3g9_ghz = abs(cflips - flips) le 1
echo "divides_3g9_ghz = $&divides_3g9_ghz"
echo "buffer_follows_3g9_ghz = $&buffer_follows_3g9_ghz"
if divides_3g9_ghz
  if $lowest = 0
    set lowest = 3.9
  end
  set highest = 3.9
end

echo "progress: dividing 4.6 GHz"
alterparam fghz=4.6
reset
tran 0.003623n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_4g6_ghz = abs(flips - 4.6e9*span) lt 1.5
let buffer_follows_4g6_ghz = abs(cflips - flips) le 1
echo "divides_4g6_ghz = $&divides_4g6_ghz"
echo "buffer_follows_4g6_ghz = $&buffer_follows_4g6_ghz"
if divides_4g6_ghz
  if $lowest = 0
    set lowest = 4.6
  end
  set highest = 4.6
end

echo "progress: dividing 5.5 GHz"
alterparam fghz=5.5
reset
tran 0.00303n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_5g5_ghz = abs(flips - 5.5e9*span) lt 1.5
let buffer_follows_5g5_ghz = abs(cflips - flips) le 1
echo "divides_5g5_ghz = $&divides_5g5_ghz"
echo "buffer_follows_5g5_ghz = $&buffer_follows_5g5_ghz"
if divides_5g5_ghz
  if $lowest = 0
    set lowest = 5.5
  end
  set highest = 5.5
end

echo "progress: dividing 6.5 GHz"
alterparam fghz=6.5
reset
tran 0.002564n 8n 0
linearize v(outp) v(outn) v(outd)
let diff = (v(outp) - v(outn)) gt 0
let cmos = v(outd) gt $halfv
let npts = length(diff)
let last = npts - 1
let start = floor(3*npts/8)
let first = start - 1
let prev = last - 1
let span = time[last] - time[start]
let flips = mean(abs(diff[$&start,$&last] - diff[$&first,$&prev]))*(last - start + 1)
let cflips = mean(abs(cmos[$&start,$&last] - cmos[$&first,$&prev]))*(last - start + 1)
let divides_6g5_ghz = abs(flips - 6.5e9*span) lt 1.5
let buffer_follows_6g5_ghz = abs(cflips - flips) le 1
echo "divides_6g5_ghz = $&divides_6g5_ghz"
echo "buffer_follows_6g5_ghz = $&buffer_follows_6g5_ghz"
if divides_6g5_ghz
  if $lowest = 0
    set lowest = 6.5
  end
  set highest = 6.5
end

echo "div_fmin_ghz = $lowest"
echo "div_fmax_ghz = $highest"

* Check the supply current with the divider disabled
echo "progress: disabled divider"
alterparam enable=0
reset
op
let i_div_off_ua = i(Vmdiv)*1e6
echo "i_div_off_ua = $&i_div_off_ua"
rusage totalcputime
.endc
.end
