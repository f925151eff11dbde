${title}
* Written by model/params.py from model/ota_params.sp.
.include ${header}
.include ${netlist}
.include ${fixture}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE IN PHASE 2
* First, so that its spectrum is the plot noise1. ngspice drives only the named source in
* .noise, so vdp alone carries the 1 V input: a differential volt with half a volt of common
* mode, which the symmetric fixture hardly turns into a differential output.
alterparam phase2 = 1
reset
noise v(outp,outn) vdp dec 20 10 1g
setplot noise1
wrdata params_noise.txt inoise_spectrum onoise_spectrum

* LOOP GAIN IN PHASE 2
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 20 10k 100meg
let hz = real(frequency)
let dm = -(v(sump) - v(sumn))/(v(sump_g) - v(sumn_g))
let dm_re = real(dm)
let dm_im = imag(dm)
wrdata params_loop2.txt hz dm_re dm_im

* OPEN-LOOP GAIN AND INPUT OVER THE OUTPUT SWING
* As in the loop benches, vod moves the DC point and the gain is read at 0.1 Hz between the
* amplifier's own pins. The DC points come from one sweep, which starts each point from the
* last; with an op of its own at each point this section took 29 of the 37 s that OTA2
* needed at slow. The points past 0.68 V are kept only where the output gets there.
dc vod -0.85 0.85 0.17
let swing = v(outp) - v(outn)
let input = v(sump_g) - v(sumn_g)
wrdata params_dc.txt swing input
echo "target gain" > params_gain.txt
foreach target -0.85 -0.68 -0.51 -0.34 -0.17 0 0.17 0.34 0.51 0.68 0.85
  alter vod dc = $target
  ac lin 1 0.1 0.1
  let gain = abs((v(outp) - v(outn))/(v(sump_g) - v(sumn_g)))
  echo "$target $&gain" >> params_gain.txt
end

* BIAS CURRENTS
* the tail, and the current sources that pull up one output
alter vod dc = 0
op
let tail = abs(@n.xota.xmt.nsg13_lv_pmos[ids])
let pullup = abs(@n.xota.xm8p.nsg13_lv_pmos[ids]) + abs(@n.xota.xm9p.nsg13_lv_pmos[ids])
echo "tail $&tail pullup $&pullup" > params_op.txt

* STEP OF THE BOTTOM PLATES IN PHASE 2
alterparam step = ${step}
reset
tran 1n 2.5u 0 2n
let output = v(outp) - v(outn)
let input = v(sump_g) - v(sumn_g)
let plates = v(botp) - v(botn)
wrdata params_step.txt output input plates v(outp) v(outn)

* LOOP GAIN IN PHASE 1
alterparam phase2 = 0
alterparam step = 0
reset
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 20 10k 100meg
let hz = real(frequency)
let dm = -(v(sump) - v(sumn))/(v(sump_g) - v(sumn_g))
let dm_re = real(dm)
let dm_im = imag(dm)
wrdata params_loop1.txt hz dm_re dm_im
.endc
.end
