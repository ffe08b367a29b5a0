* composite margin probes for the headroom bench
*
* Each probe copies a composite's drain, stored gates and rail through
* controlled sources into a full-size NMOS and PMOS, so that their vds and
* vdsat read the composite's own while they load no node. The drawn cell
* is simulated extracted, where devices are renumbered and cannot be named,
* but its nets keep their names.

.subckt margin_probe drain ngate pgate rail
edrain d 0 drain 0 1
engate gn 0 ngate 0 1
epgate gp 0 pgate 0 1
erail r 0 rail 0 1
xn d gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp d gp r r sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends margin_probe

* macro cell
xprobe_macro_cap xmacro.xdly.xap xmacro.xdly.gcnap xmacro.xdly.gcpap vddc margin_probe
xprobe_macro_fap xmacro.xdly.xap xmacro.xdly.gfnap xmacro.xdly.gfpap vddc margin_probe
xprobe_macro_cbp xmacro.xdly.xbp xmacro.xdly.gcnbp xmacro.xdly.gcpbp vddc margin_probe
xprobe_macro_fbp xmacro.xdly.xbp xmacro.xdly.gfnbp xmacro.xdly.gfpbp vddc margin_probe
xprobe_macro_dp xmacro.xdly.xdp xmacro.xdly.xdp xmacro.xdly.xdp vddc margin_probe
xprobe_macro_can xmacro.xdly.xan xmacro.xdly.gcnan xmacro.xdly.gcpan vddc margin_probe
xprobe_macro_fan xmacro.xdly.xan xmacro.xdly.gfnan xmacro.xdly.gfpan vddc margin_probe
xprobe_macro_cbn xmacro.xdly.xbn xmacro.xdly.gcnbn xmacro.xdly.gcpbn vddc margin_probe
xprobe_macro_fbn xmacro.xdly.xbn xmacro.xdly.gfnbn xmacro.xdly.gfpbn vddc margin_probe
xprobe_macro_dn xmacro.xdly.xdn xmacro.xdly.xdn xmacro.xdly.xdn vddc margin_probe

* load copy
xprobe_load_cap xload.xap xload.gcnap xload.gcpap load_rail margin_probe
xprobe_load_fap xload.xap xload.gfnap xload.gfpap load_rail margin_probe
xprobe_load_cbp xload.xbp xload.gcnbp xload.gcpbp load_rail margin_probe
xprobe_load_fbp xload.xbp xload.gfnbp xload.gfpbp load_rail margin_probe
xprobe_load_dp xload.xdp xload.xdp xload.xdp load_rail margin_probe
xprobe_load_can xload.xan xload.gcnan xload.gcpan load_rail margin_probe
xprobe_load_fan xload.xan xload.gfnan xload.gfpan load_rail margin_probe
xprobe_load_cbn xload.xbn xload.gcnbn xload.gcpbn load_rail margin_probe
xprobe_load_fbn xload.xbn xload.gfnbn xload.gfpbn load_rail margin_probe
xprobe_load_dn xload.xdn xload.xdn xload.xdn load_rail margin_probe
