peggain model fit: output noise of the model from the same sources, quiet and with unit noise densities

.include signoff_header.spice
.include model_card.spice
.include matched_sources.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

.subckt loaded_model g1 rfout vdd mode=1
nlna 0 g1 out 0 peggain_fit mode={mode}
xoutput out rfout vdd 0 output_network
rload rfout 0 50 noisy=0
.ends loaded_model

.subckt matched_source g1 r_source=50 l_source=1n
vdrive drive 0 dc 0 ac 1
rmatch drive series {r_source} noisy=0
lmatch series block {l_source}
cblock block g1 1
.ends matched_source

vsupply vdd 0 {vdd}

xmodel_hg_matched g1_hg_matched rfout_hg_matched vdd loaded_model mode=1
xsource_hg g1_hg_matched matched_source r_source={r_match_hg} l_source={l_match_hg}
xmodel_hg_open g1_hg_open rfout_hg_open vdd loaded_model mode=1
iopen_hg 0 g1_hg_open dc 0 ac 1

xmodel_mg_matched g1_mg_matched rfout_mg_matched vdd loaded_model mode=2
xsource_mg g1_mg_matched matched_source r_source={r_match_mg} l_source={l_match_mg}
xmodel_mg_open g1_mg_open rfout_mg_open vdd loaded_model mode=2
iopen_mg 0 g1_mg_open dc 0 ac 1

xmodel_lg_matched g1_lg_matched rfout_lg_matched vdd loaded_model mode=0
xsource_lg g1_lg_matched matched_source r_source={r_match_lg} l_source={l_match_lg}
xmodel_lg_open g1_lg_open rfout_lg_open vdd loaded_model mode=0
iopen_lg 0 g1_lg_open dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* the card's noise densities are zero and are set to unit values in turn, since the output
* noise density is linear in each
foreach state hg mg lg
  noise v(rfout_{$state}_matched) v.xsource_{$state}.vdrive lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_quiet_matched.txt onoise_spectrum
  destroy all
  noise v(rfout_{$state}_open) iopen_{$state} lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_quiet_open.txt onoise_spectrum
  destroy all

  altermod peggain_fit drain_noise=1e-22
  noise v(rfout_{$state}_matched) v.xsource_{$state}.vdrive lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_drain_matched.txt onoise_spectrum
  destroy all
  noise v(rfout_{$state}_open) iopen_{$state} lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_drain_open.txt onoise_spectrum
  destroy all
  altermod peggain_fit drain_noise=0

  altermod peggain_fit input_noise_{$state}=1e-24
  noise v(rfout_{$state}_matched) v.xsource_{$state}.vdrive lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_input_matched.txt onoise_spectrum
  destroy all
  noise v(rfout_{$state}_open) iopen_{$state} lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_input_open.txt onoise_spectrum
  destroy all
  altermod peggain_fit input_noise_{$state}=0

  altermod peggain_fit output_noise_{$state}=1e-22
  noise v(rfout_{$state}_matched) v.xsource_{$state}.vdrive lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_output_matched.txt onoise_spectrum
  destroy all
  noise v(rfout_{$state}_open) iopen_{$state} lin 1 2.5g 2.5g
  wrdata model_noise_{$state}_output_open.txt onoise_spectrum
  destroy all
  altermod peggain_fit output_noise_{$state}=0
end
.endc

.end
