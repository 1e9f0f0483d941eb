* array: array_core alone with VOUT forced

* Supply through 1 ohm; VOUT held by a source whose current is the array's
vin vin_src 0 {vdd}
rin vin_src vdd 1
vout vout 0 0.9

* Split the swept code into bits
vcode code 0 0
bd7 d7s 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd6 d6s 0 v = {vdd} * (floor((v(code) + 0.5) / 64)  - 2 * floor((v(code) + 0.5) / 128))
bd5 d5s 0 v = {vdd} * (floor((v(code) + 0.5) / 32)  - 2 * floor((v(code) + 0.5) / 64))
bd4 d4s 0 v = {vdd} * (floor((v(code) + 0.5) / 16)  - 2 * floor((v(code) + 0.5) / 32))
bd3 d3s 0 v = {vdd} * (floor((v(code) + 0.5) / 8)   - 2 * floor((v(code) + 0.5) / 16))
bd2 d2s 0 v = {vdd} * (floor((v(code) + 0.5) / 4)   - 2 * floor((v(code) + 0.5) / 8))
bd1 d1s 0 v = {vdd} * (floor((v(code) + 0.5) / 2)   - 2 * floor((v(code) + 0.5) / 4))
bd0 d0s 0 v = {vdd} * (floor((v(code) + 0.5) / 1)   - 2 * floor((v(code) + 0.5) / 2))
* Drive each D pin through 4 kohm, about a sg13g2_buf_1's output resistance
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
* Sweep every code at VOUT 0.9 V
dc vcode 0 255 1
wrdata array_code.txt i(vout) v(vdd) v(vin_src)

* Sweep VOUT at a few codes, at nominal models only, up to 1.1 V so that VIN - VOUT = 0.2 V is
* inside at every corner. signoff passes no environment, so a mismatch sample is recognised by the
* *_mismatch sections in run.sp (R-12); without run.sp the 'if' stops the run with an error.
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
