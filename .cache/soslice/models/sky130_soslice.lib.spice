* soslice reduced library v5 from /opt/pdk/sky130A/libs.tech/combined
* Generated at run time; never committed. Sections: tt ss ff sf fs and <corner>_mm.

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_tt.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_tt.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl tt_mm

.lib ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_ss.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl ss

.lib ss_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_ss.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl ss_mm

.lib ff
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_ff.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl ff

.lib ff_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_ff.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl ff_mm

.lib sf
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_sf.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl sf

.lib sf_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_sf.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl sf_mm

.lib fs
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_fs.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl fs

.lib fs_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/work/main/.cache/soslice/models/parameters_fet_fs.spice"
.include "/work/main/.cache/soslice/models/parameters_res_nom.spice"
.include "/work/main/.cache/soslice/models/parameters_cap_nom.spice"
.include "/work/main/.cache/soslice/models/models_global.spice"
.include "/work/main/.cache/soslice/models/models_cut.spice"
.endl fs_mm
