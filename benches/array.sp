* array bench: array_core alone, VOUT forced, codes 0..255 settled, VOUT swept at a few codes
* VIN = {vdd} through 1 ohm. VOUT is held at 0.9 V by a source (the bench, not the IP); the array's
* current is the current into that source. Each D input is driven from 0 or {vdd} through 4 kohm,
* about the output resistance of a sg13g2_buf_1 (the controller's flops drive D in the whole IP).
* The code is one swept source; behavioural sources split it into bits (bench stimulus only).
* Writes (in the run folder):
*   array_code.txt  code, I(VOUT source), V(VDD pin), VIN: codes 0..255 at VOUT = 0.9 V
*   array_iv_cN.txt VOUT, I, V(VDD pin), VIN: code N = 1, 16, 128, 255, VOUT 0.6..1.1 V (DR-5;
*                   up to 1.1 V so that VIN - VOUT = 0.2 V lies in the sweep at every corner);
*                   at nominal models only, not in a mismatch sample (R-12)
* benches/array_meas.py reads them and prints ifs_ma, lsb_ua, dnl_lsb, inl_lsb, ileak_ua, gout_us,
* dnl127_lsb, i_unit_ua and writes array_iv.csv (I(code, VIN - VOUT)) for the model.

vin vin_src 0 {vdd}
rin vin_src vdd 1
vout vout 0 0.9

vcode code 0 0
bd7 d7s 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd6 d6s 0 v = {vdd} * (floor((v(code) + 0.5) / 64)  - 2 * floor((v(code) + 0.5) / 128))
bd5 d5s 0 v = {vdd} * (floor((v(code) + 0.5) / 32)  - 2 * floor((v(code) + 0.5) / 64))
bd4 d4s 0 v = {vdd} * (floor((v(code) + 0.5) / 16)  - 2 * floor((v(code) + 0.5) / 32))
bd3 d3s 0 v = {vdd} * (floor((v(code) + 0.5) / 8)   - 2 * floor((v(code) + 0.5) / 16))
bd2 d2s 0 v = {vdd} * (floor((v(code) + 0.5) / 4)   - 2 * floor((v(code) + 0.5) / 8))
bd1 d1s 0 v = {vdd} * (floor((v(code) + 0.5) / 2)   - 2 * floor((v(code) + 0.5) / 4))
bd0 d0s 0 v = {vdd} * (floor((v(code) + 0.5) / 1)   - 2 * floor((v(code) + 0.5) / 2))
rd7 d7s d7 4k
rd6 d6s d6 4k
rd5 d5s d5 4k
rd4 d4s d4 4k
rd3 d3s d3 4k
rd2 d2s d2 4k
rd1 d1s d1 4k
rd0 d0s d0 4k

xdut d7 d6 d5 d4 d3 d2 d1 d0 vout vdd 0 array_core

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) v(vdd) v(vin_src)
* every code, VOUT at 0.9 V
dc vcode 0 255 1
wrdata array_code.txt i(vout) v(vdd) v(vin_src)
* output characteristic at a few codes (DR-5), at nominal models only: the sweeps feed the model's
* nominal fit, so a mismatch sample skips them (Design review, R-12). signoff passes a deck no
* environment; what marks a sample is the header it writes into run.sp, which loads the kit's
* *_mismatch model sections for a sample and the plain ones otherwise (.option seed is there in
* both). No run.sp, no count, and the 'if' below stops the run with an error.
set mismatch_libs = `grep -c -E '^[.]lib .*_mismatch' run.sp`
if $mismatch_libs = 0
  foreach c 1 16 128 255
    alter vcode dc = $c
    dc vout 0.6 1.1 0.005
    wrdata array_iv_c{$c}.txt i(vout) v(vdd) v(vin_src)
  end
end
.endc
.end
