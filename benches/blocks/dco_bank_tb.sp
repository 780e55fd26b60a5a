* DCO bank capacitance and Q, small signal at 2.4 GHz
.include build/dev/header_tt.spice
.include spice/dco_coarse.sp
.include spice/dco_fine.sp

* SUPPLY AND CODES
vdd vdd 0 {vdd}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 0
vflo flo 0 0
vfhi fhi 0 0
vfstep fstep 0 0

* TANK BIAS
* Large bench inductors hold the tank nodes at vdd and are open at 2.4 GHz
lbp vdd tp 1
lbn vdd tn 1
idrive tn tp dc 0 ac 1

xcoarse tp tn band0 band1 band2 band3 band4 vdd 0 dco_coarse
xfine tp tn
+ fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi fhi
+ fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep fstep
+ flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo flo
+ flo flo vdd 0 dco_fine

.control
set num_threads=1
let w = 2*pi*2.4e9

* COARSE BANK
echo "band  cdiff_fF  q"
foreach code 0 1 2 8 16 24 31
  let b = $code
  alter vb0 dc = 1.8*(floor(b/1)%2)
  alter vb1 dc = 1.8*(floor(b/2)%2)
  alter vb2 dc = 1.8*(floor(b/4)%2)
  alter vb3 dc = 1.8*(floor(b/8)%2)
  alter vb4 dc = 1.8*(floor(b/16)%2)
  ac lin 1 2.4e9 2.4e9
  let y = 1/(v(tp)-v(tn))
  let cdiff = imag(y)/w*1e15
  let q = imag(y)/real(y)
  echo "$code $&cdiff $&q"
  destroy all
end

* FINE BANK
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 1.8
echo "fine  cdiff_fF  q"
foreach level 0 1.8
  alter vfstep dc = $level
  ac lin 1 2.4e9 2.4e9
  let y = 1/(v(tp)-v(tn))
  let cdiff = imag(y)/w*1e15
  let q = imag(y)/real(y)
  echo "step $level $&cdiff $&q"
  destroy all
end
.endc
.end
