* Thick-oxide corner models with the section headers lost
  .lib 'sg13g2_moshv_mod.lib' mos_tt
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_nmos_rsgo   = 1.0000
.ENDL mos_tt
