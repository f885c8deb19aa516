ota2_swing: second-integrator OTA gain against its differential output level, phase 1 network
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/bias_gen.spice
.include build/xschem/ota_int2.spice
.include build/xschem/int2_network.spice
.param vdd=1.8 vccd=1.8 lp=0

* The loop is broken at the OTA inputs as in the ota2 bench. A DC level of vd/2 in each series
* source moves the differential output to vd, because the 1e12 H inductors across Ci2 close the loop
* at DC, and the gain is read at 1 kHz with the series injection. The summing nodes sit dsum
* times vcm above vcm, where x1's lower level leaves them in operation (as in the ota2 bench).

.subckt int2_loop vdda vss vccd vcm vin lp ph=1 vd=0 dsum=0.12
xbias vdda vss vccd lp ib1 ib ibh bias_gen
vib1 ib1 vdda 0
vibh ibh vdda 0

* phases held, through 50 ohm
vq1 q1 vss {ph*vccd}
vq1b q1b vss {(1-ph)*vccd}
vq2 q2 vss {(1-ph)*vccd}
vq2b q2b vss {ph*vccd}
rq1 q1 p1 50
rq1b q1b p1_b 50
rq2 q2 p2 50
rq2b q2b p2_b 50

xota vdda vss inp inn outp outn vcm ib p1 p1_b p2 p2_b ota_int2

* loop break, p side feeds inn
vprbp sump mp 0
vinjp inn mp dc {-vd/2} ac 1
vprbn sumn mn 0
vinjn inp mn dc {vd/2} ac 1 180

* steady state of the switched CMFB
bservo servo vss v = v(xota.vbn) + 50 * (0.5 * (v(outp) + v(outn)) - v(vcm))
lservo servo xota.cmfb 1e12

* int2_network with its phases held, DAC units at code 0 and reset open
vuz uz vss {ph*vccd}
vuzb uz_b vss {(1-ph)*vccd}
xnetwork vdda vss vin vin vcm vcm vcm sump sumn outp outn p1 p1_b p1 p1_b p2 p2_b p2 p2_b vss vccd
+ vss vccd uz uz_b vss vccd vss vccd uz uz_b vss vccd int2_network
lci2p outp cip 1e12
eci2p sump cip vcm vss {dsum}
lci2n outn cin 1e12
eci2n sumn cin vcm vss {dsum}

* next stage: four comparator inputs per side, 3.6 fF each while lat is low (the lighter load)
cq1 outp vss 14.4f
cq2 outn vss 14.4f

* est. wire, network to OTA and x2 through the quantizer
cw1 sump vss 4f
cw2 sumn vss 4f
cw3 outp vss 36f
cw4 outn vss 36f
.ends

* supplies, references and input
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vcms vcms 0 0.9
rcm vcms vcm 10
ccm vcm 0 1n
vins vins 0 0.9
rin vins vin 100
vlps lps 0 {lp*vccd}
rlp lps lp 50

.param vd=0
xloop vdda 0 vccd vcm vin lp int2_loop vd={vd}

.control
set num_threads=1

* Gain at zero swing, then 20 mV steps until it has fallen by 6 dB. Every ac run makes a new
* plot, so the running values are kept in variables.
ac lin 1 1k 1k
let gain = db((v(xloop.outp) - v(xloop.outn)) / (v(xloop.inp) - v(xloop.inn)))
set gzero = "$&gain"
set gprev = "$&gain"
set lprev = 0
set swing = -1
foreach level 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20 0.22 0.24 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20
  if $swing < 0
    alterparam vd=$level
    reset
    ac lin 1 1k 1k
    let gain = db((v(xloop.outp) - v(xloop.outn)) / (v(xloop.inp) - v(xloop.inn)))
    if gain < $gzero - 6
      let cross = $lprev + ($level - $lprev) * ($gprev - ($gzero - 6)) / ($gprev - gain)
      set swing = "$&cross"
    end
    set gprev = "$&gain"
    set lprev = $level
  end
end

* the differential output at the last level, to check that the injection moved it
op
let reached = v(xloop.outp) - v(xloop.outn)
echo "gain0_db = $gzero"
echo "reached_v = $&reached"
echo "swing_6db_v = $swing"
.endc
.end
