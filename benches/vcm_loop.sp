sickle vcm_loop bench: loop gain and phase margin of the VCM buffer
* AZ held, as the loop bench. Tian's probe between the buffer's output VCM
* and its feedback input VCMS (benches/open_fixture.spice), the two core
* ports that the stage joins. scripts/post_vcm_loop.py prints pm_deg,
* a0_db and ugf_mhz of that loop.
.param paz=1 paze=1 pamp=0 pfol=0 dprobe=0
.include spice/sickle.spice
.include benches/open_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
op
echo "sickle_note vcm_v = $&v(vcm)"
alter @vprbc[acmag] = 1
ac dec 20 1 1g
let vxr = real(v(vcms))
let vxi = imag(v(vcms))
let vyr = real(v(vcm))
let vyi = imag(v(vcm))
wrdata vcm_loop_v.txt vxr vxi vyr vyi
alter @vprbc[acmag] = 0
alter @iprbc[acmag] = 1
ac dec 20 1 1g
let iyr = real(i(vprbc))
let iyi = imag(i(vprbc))
wrdata vcm_loop_i.txt iyr iyi
echo sickle_bench_done
.endc
.end
