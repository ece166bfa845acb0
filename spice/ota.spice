* Recycling folded-cascode OTA, NMOS input
.subckt ota inp inn outp outn cmc vbcm ib vdd vss

* reference diode, one unit, and the tail, whose length holds its current at 0.2 V
Xreference ib ib vss vss sg13_lv_nmos w={w_reference} l={l_reference} ng={ng_reference} as={as_reference} ad={ad_reference} ps={ps_reference} pd={pd_reference}
Xtail tail ib vss vss sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} as={as_tail} ad={ad_tail} ps={ps_tail} pd={pd_tail}

* inputs at gm/ID 16, L for the lowest VGS at slow: the direct halves fold, the recycled halves feed the diodes
Xinput_pa foldn inp tail vss sg13_lv_nmos w={w_input} l={l_input} ng={ng_input} as={as_input} ad={ad_input} ps={ps_input} pd={pd_input}
Xinput_pb diodep inp tail vss sg13_lv_nmos w={w_input} l={l_input} ng={ng_input} as={as_input} ad={ad_input} ps={ps_input} pd={pd_input}
Xinput_na foldp inn tail vss sg13_lv_nmos w={w_input} l={l_input} ng={ng_input} as={as_input} ad={ad_input} ps={ps_input} pd={pd_input}
Xinput_nb dioden inn tail vss sg13_lv_nmos w={w_input} l={l_input} ng={ng_input} as={as_input} ad={ad_input} ps={ps_input} pd={pd_input}

* recycling loads at gm/ID 12, mirrors crossed at 2:5
* The diodes are cascoded like the mirrors, so that both sit at one drain voltage and the 2:5 holds.
Xload_dp cascp diodep vdd vdd sg13_lv_pmos w={w_load_diode} l={l_load_diode} ng={ng_load_diode} as={as_load_diode} ad={ad_load_diode} ps={ps_load_diode} pd={pd_load_diode}
Xload_mp foldp diodep vdd vdd sg13_lv_pmos w={w_load_mirror} l={l_load_mirror} ng={ng_load_mirror} as={as_load_mirror} ad={ad_load_mirror} ps={ps_load_mirror} pd={pd_load_mirror}
Xload_dn cascn dioden vdd vdd sg13_lv_pmos w={w_load_diode} l={l_load_diode} ng={ng_load_diode} as={as_load_diode} ad={ad_load_diode} ps={ps_load_diode} pd={pd_load_diode}
Xload_mn foldn dioden vdd vdd sg13_lv_pmos w={w_load_mirror} l={l_load_mirror} ng={ng_load_mirror} as={as_load_mirror} ad={ad_load_mirror} ps={ps_load_mirror} pd={pd_load_mirror}
Xload_cp diodep vbpc cascp vdd sg13_lv_pmos w={w_load_cascode} l={l_load_cascode} ng={ng_load_cascode} as={as_load_cascode} ad={ad_load_cascode} ps={ps_load_cascode} pd={pd_load_cascode}
Xload_cn dioden vbpc cascn vdd sg13_lv_pmos w={w_load_cascode} l={l_load_cascode} ng={ng_load_cascode} as={as_load_cascode} ad={ad_load_cascode} ps={ps_load_cascode} pd={pd_load_cascode}

* output branches, all at gm/ID 16, lengths for the gain; the sinks set the output CM from cmc
Xpcascode_p outp vbpc foldp vdd sg13_lv_pmos w={w_pcascode} l={l_pcascode} ng={ng_pcascode} as={as_pcascode} ad={ad_pcascode} ps={ps_pcascode} pd={pd_pcascode}
Xpcascode_n outn vbpc foldn vdd sg13_lv_pmos w={w_pcascode} l={l_pcascode} ng={ng_pcascode} as={as_pcascode} ad={ad_pcascode} ps={ps_pcascode} pd={pd_pcascode}
Xncascode_p outp vbnc sinkp vss sg13_lv_nmos w={w_ncascode} l={l_ncascode} ng={ng_ncascode} as={as_ncascode} ad={ad_ncascode} ps={ps_ncascode} pd={pd_ncascode}
Xncascode_n outn vbnc sinkn vss sg13_lv_nmos w={w_ncascode} l={l_ncascode} ng={ng_ncascode} as={as_ncascode} ad={ad_ncascode} ps={ps_ncascode} pd={pd_ncascode}
Xsink_p sinkp cmc vss vss sg13_lv_nmos w={w_sink} l={l_sink} ng={ng_sink} as={as_sink} ad={ad_sink} ps={ps_sink} pd={pd_sink}
Xsink_n sinkn cmc vss vss sg13_lv_nmos w={w_sink} l={l_sink} ng={ng_sink} as={as_sink} ad={ad_sink} ps={ps_sink} pd={pd_sink}

* cascode biases, each a diode run denser than its cascode by what the current source below needs at slow
Xreference_mirror vbpc ib vss vss sg13_lv_nmos w={w_reference_mirror} l={l_reference_mirror} ng={ng_reference_mirror} as={as_reference_mirror} ad={ad_reference_mirror} ps={ps_reference_mirror} pd={pd_reference_mirror}
Xpbias vbpc vbpc vdd vdd sg13_lv_pmos w={w_pbias} l={l_pbias} ng={ng_pbias} as={as_pbias} ad={ad_pbias} ps={ps_pbias} pd={pd_pbias}
Xsource_nbias vbnc vbpc vdd vdd sg13_lv_pmos w={w_bias_source} l={l_bias_source} ng={ng_bias_source} as={as_bias_source} ad={ad_bias_source} ps={ps_bias_source} pd={pd_bias_source}
Xnbias vbnc vbnc vss vss sg13_lv_nmos w={w_nbias} l={l_nbias} ng={ng_nbias} as={as_nbias} ad={ad_nbias} ps={ps_nbias} pd={pd_nbias}

* sink replica, whose gate voltage is the CMFB's nominal vbcm; cascoded so that it sits where the sinks do
* Its current copies the sinks': the recycled current less a share of the tail. A copy of the bias
* branch alone missed the sinks' need by 21 to 24 mV at fast and fast_low, where the recycled half
* gains on the direct half. Each copy device takes half its width from one diode, so that the signal cancels.
Xrecycle_copy_p copy diodep vdd vdd sg13_lv_pmos w={w_recycle_copy} l={l_recycle_copy} ng={ng_recycle_copy} as={as_recycle_copy} ad={ad_recycle_copy} ps={ps_recycle_copy} pd={pd_recycle_copy}
Xrecycle_copy_n copy dioden vdd vdd sg13_lv_pmos w={w_recycle_copy} l={l_recycle_copy} ng={ng_recycle_copy} as={as_recycle_copy} ad={ad_recycle_copy} ps={ps_recycle_copy} pd={pd_recycle_copy}
Xcopy_cascode vbcm vbpc copy vdd sg13_lv_pmos w={w_copy_cascode} l={l_copy_cascode} ng={ng_copy_cascode} as={as_copy_cascode} ad={ad_copy_cascode} ps={ps_copy_cascode} pd={pd_copy_cascode}
Xtail_copy vbcm ib vss vss sg13_lv_nmos w={w_tail_copy} l={l_tail_copy} ng={ng_tail_copy} as={as_tail_copy} ad={ad_tail_copy} ps={ps_tail_copy} pd={pd_tail_copy}
Xreplica_cascode vbcm vbnc replica vss sg13_lv_nmos w={w_replica_cascode} l={l_replica_cascode} ng={ng_replica_cascode} as={as_replica_cascode} ad={ad_replica_cascode} ps={ps_replica_cascode} pd={pd_replica_cascode}
Xreplica_sink replica vbcm vss vss sg13_lv_nmos w={w_replica_sink} l={l_replica_sink} ng={ng_replica_sink} as={as_replica_sink} ad={ad_replica_sink} ps={ps_replica_sink} pd={pd_replica_sink}

.ends ota
