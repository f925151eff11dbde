ota1_loop: OTA1 loops in the first integrator, both phases
* One copy of the integrator around the amplifier. The phases are DC levels that the
* control section changes with alterparam, and each phase is swept twice: once with the
* differential loop broken at the amplifier inputs and once with the common-mode loop
* broken at cmctl.

.include ota1_fixture.inc

.control
set wr_singlescale
set wr_vecnames
op
let tail = abs(@n.xota.xmt.nsg13_lv_pmos[ids])
let stage2 = abs(@n.xota.xm8p.nsg13_lv_pmos[ids]) + abs(@n.xota.xm8n.nsg13_lv_pmos[ids])
let supply = tail + stage2 + abs(@n.xota.xmb.nsg13_lv_pmos[ids]) + abs(@n.xota.xmrs.nsg13_lv_pmos[ids])
echo "outp $&v(outp) outn $&v(outn) sump $&v(sump) sumn $&v(sumn) tail $&tail supply $&supply" > loop_op.txt
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 20 10k 100meg
let dm = -(v(sump) - v(sumn))/(v(sump_g) - v(sumn_g))
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vci[acmag] = 1
ac dec 20 10k 100meg
let cm = -v(cmctl_f)/v(cmctl_o)
alterparam phase2 = 1
reset
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
ac dec 20 10k 100meg
let dm = -(v(sump) - v(sumn))/(v(sump_g) - v(sumn_g))
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vci[acmag] = 1
ac dec 20 10k 100meg
let cm = -v(cmctl_f)/v(cmctl_o)
let hz = real(frequency)
let dm1_re = real(ac1.dm)
let dm1_im = imag(ac1.dm)
let cm1_re = real(ac2.cm)
let cm1_im = imag(ac2.cm)
let dm2_re = real(ac3.dm)
let dm2_im = imag(ac3.dm)
let cm2_re = real(cm)
let cm2_im = imag(cm)
wrdata loop_gains.txt hz dm1_re dm1_im dm2_re dm2_im cm1_re cm1_im cm2_re cm2_im

* OPEN-LOOP GAIN OVER THE OUTPUT SWING
* vod moves the DC point; the gain is read between the amplifier's own pins at 0.1 Hz,
* below its dominant pole, whatever the 1 Gohm paths do there. Each point also records
* how far every signal-path device is past its saturation voltage. DC needs no clock
* phase, so this runs in phase 2 where the loops left it.
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vci[acmag] = 0
echo "target gain swing sat_mt sat_m1p sat_m1n sat_m3p sat_m3n sat_m6p sat_m6n sat_m7p sat_m7n sat_m8p sat_m8n" > loop_dc_gain.txt
foreach target -0.68 -0.51 -0.34 -0.17 0 0.17 0.34 0.51 0.68
  alter vod dc = $target
  op
  let swing = v(outp) - v(outn)
  let sat_mt = @n.xota.xmt.nsg13_lv_pmos[vds] - @n.xota.xmt.nsg13_lv_pmos[vdss]
  let sat_m1p = @n.xota.xm1p0.nsg13_lv_pmos[vds] - @n.xota.xm1p0.nsg13_lv_pmos[vdss]
  let sat_m1n = @n.xota.xm1n0.nsg13_lv_pmos[vds] - @n.xota.xm1n0.nsg13_lv_pmos[vdss]
  let sat_m3p = @n.xota.xm3p0.nsg13_lv_nmos[vds] - @n.xota.xm3p0.nsg13_lv_nmos[vdss]
  let sat_m3n = @n.xota.xm3n0.nsg13_lv_nmos[vds] - @n.xota.xm3n0.nsg13_lv_nmos[vdss]
  let sat_m6p = @n.xota.xm6p.nsg13_lv_nmos[vds] - @n.xota.xm6p.nsg13_lv_nmos[vdss]
  let sat_m6n = @n.xota.xm6n.nsg13_lv_nmos[vds] - @n.xota.xm6n.nsg13_lv_nmos[vdss]
  let sat_m7p = @n.xota.xm7p.nsg13_lv_nmos[vds] - @n.xota.xm7p.nsg13_lv_nmos[vdss]
  let sat_m7n = @n.xota.xm7n.nsg13_lv_nmos[vds] - @n.xota.xm7n.nsg13_lv_nmos[vdss]
  let sat_m8p = @n.xota.xm8p.nsg13_lv_pmos[vds] - @n.xota.xm8p.nsg13_lv_pmos[vdss]
  let sat_m8n = @n.xota.xm8n.nsg13_lv_pmos[vds] - @n.xota.xm8n.nsg13_lv_pmos[vdss]
  set point = "$&swing $&sat_mt $&sat_m1p $&sat_m1n $&sat_m3p $&sat_m3n $&sat_m6p $&sat_m6n $&sat_m7p $&sat_m7n $&sat_m8p $&sat_m8n"
  ac lin 1 0.1 0.1
  let gain = abs((v(outp) - v(outn))/(v(sump_g) - v(sumn_g)))
  echo "$target $&gain $point" >> loop_dc_gain.txt
end
.endc
.end
