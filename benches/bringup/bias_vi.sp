* behavioural v-i converter for loop bring-up
.subckt bias_vi vcp vcn vbn vbp ibias vdd vss
bvbn vbn vss v = 0.45 + 0.2 * (v(vcp) - v(vcn))
bvbp vbp vss v = v(vdd) - 0.35
bib ibias vss i = 60u * max(0.2, (v(vbn, vss) - 0.2) / 0.25)
.ends
