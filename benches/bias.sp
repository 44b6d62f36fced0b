Divimo bias block alone, unit current and DAC reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 nbias pbias dacref bias

* core load on nbias, one unit into a pmos diode
xcopy pref nbias 0 0 sg13_hv_nmos w=4u l=20u
xpref pref pref vdd vdd sg13_hv_pmos w=4u l=20u

* trim dac reference diode and fold on dacref, metered
vdacref dacref_load dacref 0
xref dacref_load dacref_load vdd vdd sg13_hv_pmos w=2.83u l=17u m=77
xfold ngate dacref_load vdd vdd sg13_hv_pmos w=2.83u l=17u m=8
xndio ngate ngate 0 0 sg13_hv_nmos w=8.5u l=17u m=8

* pbias gate load
xpgate pmid pbias vdd vdd sg13_hv_pmos w=4u l=20u
vpmid pmid 0 {vdd/2}

* unit probe
xprobe probe nbias 0 0 sg13_hv_nmos w=4u l=20u
vprobe probe 0 {vdd/2}

* the beta multiplier also has an unstable operating point near twice its current
.nodeset v(nbias)=0.72 v(pbias)={vdd-0.95}

.control
op
let unit_current_na = -i(vprobe)*1e9
let dacref_na = i(vdacref)*1e9
print unit_current_na dacref_na
.endc
.end
