mikrosettle quiescent current against trim code
* The phases are stopped in p1, as in the trim bench, so the supply current is the stage's quiescent current.
.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include spice/stage.spice
.include benches/fixture/nextstage.spice
.include benches/fixture/supplies.spice
.include benches/fixture/dut.spice
.include benches/fixture/warm.spice

* phases stopped in p1
vp1 p1_src 0 {vdd}
rp1 p1_src P1 50
vp1d p1d_src 0 {vdd}
rp1d p1d_src P1D 50
vp2 p2_src 0 0
rp2 p2_src P2 50
vp2n p2n_src 0 {vdd}
rp2n p2n_src P2B 50

* inputs at mid-supply
vinp inp_src 0 {vdd/2}
rinp inp_src INP 100
vinn inn_src 0 {vdd/2}
rinn inn_src INN 100

.save i(vvdd)

.control
set num_threads=1
echo "b3 b2 b1 b0 reference current" > trim_codes.txt

* sweep every code at each reference scale
* The loop variable must not be called scale, which ngspice reads as the kit's option of that name.
foreach reference 0.8 1 1.2
  alterparam iref_scale = $reference
  foreach b3 0 1
    alterparam t3 = $b3
    foreach b2 0 1
      alterparam t2 = $b2
      foreach b1 0 1
        alterparam t1 = $b1
        foreach b0 0 1
          alterparam t0 = $b0
          reset
          tran 1n 300n
          meas tran current avg i(vvdd) from=150n to=300n
          let drawn = -current
          echo "$b3 $b2 $b1 $b0 $reference $&drawn" >> trim_codes.txt
        end
      end
    end
  end
end

* current at the nominal code and reference
alterparam iref_scale = 1
alterparam t3 = 0
alterparam t2 = 1
alterparam t1 = 1
alterparam t0 = 0
reset
tran 1n 300n
meas tran current avg i(vvdd) from=150n to=300n
let nominal_ua = -current * 1e6
echo "nominal_ua = $&nominal_ua"
.endc
.end
