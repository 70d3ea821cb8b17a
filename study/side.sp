* corner and one side of the sampled top plate
.lib @models@ @process@
.include @mim@
.temp @temperature@
.param supply=@vdd@

* bottom plates rest on fixed references, so the units load the top plate to vss
.subckt sampling_side in top sample sampleb vdd vss
xn in sample top vss sky130_fd_pr__nfet_01v8_lvt w=@wn@ l=@ln@ ad=@an@ as=@an@ pd=@pn@ ps=@pn@
xp in sampleb top vdd sky130_fd_pr__pfet_01v8_lvt w=@wp@ l=@lp@ ad=@ap@ as=@ap@ pd=@pp@ ps=@pp@
xunits top vss sky130_fd_pr__cap_mim_m3_1 w=@side@ l=@side@ m=@units@
cparasitic top vss @parasitic@
.ends
