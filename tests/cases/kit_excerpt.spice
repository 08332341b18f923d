* Subcircuits in the form of the kit's FET models, for the threshold sigma tests
.param
+ sw_mm_vth0_test_fet = 2.0e-03 ;  slope in V*um
+ sw_vth0_test_fet = 0.05

.subckt test_fet d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_test_fet+sw_mm_vth0_test_fet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mtest_fet d g s b test_model l = {l} w = {w} nf = {nf}
* + deltox = 0
+ delvto = {swx_vth*(0.5*8/l+0.5)}
.ends

.subckt no_delvto d g s b mult=1
Mno_delvto d g s b test_model l = 1 w = 1
.ends

.subckt no_mismatch d g s b mult=1
Mno_mismatch d g s b test_model l = 1 w = 1 delvto = {sw_vth0_test_fet}
.ends

.subckt squared d g s b mult=1
Msquared d g s b test_model l = 1 w = 1 delvto = {AGAUSS(0,1.0,1)*AGAUSS(0,1.0,1)}
.ends

.subckt garbled d g s b mult=1
.param l = 1 w = 1 nf = 1 mismatch * 2
Mgarbled d g s b test_model l = {l} w = {w} delvto = {sw_mm_vth0_test_fet*AGAUSS(0,1.0,1)}
.ends
