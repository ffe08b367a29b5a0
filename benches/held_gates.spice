* held memory gates for DC phase states
*
* With the phases at DC a held gate has no path but switch leakage and the
* simulator's gmin, so it drifts toward vss and the held pfet draws hundreds
* of uA from vddc. A 1 GOhm tie to the composite's drain stores the current
* the composite carries as a diode, as it would after a DC input. It is
* negligible beside a closed switch and holds the gate from a few kHz up.

* xmacro.xdly
rhold_macro_gcnap xmacro.xdly.gcnap xmacro.xdly.xap 1e9
rhold_macro_gcpap xmacro.xdly.gcpap xmacro.xdly.xap 1e9
rhold_macro_gfnap xmacro.xdly.gfnap xmacro.xdly.xap 1e9
rhold_macro_gfpap xmacro.xdly.gfpap xmacro.xdly.xap 1e9
rhold_macro_gcnan xmacro.xdly.gcnan xmacro.xdly.xan 1e9
rhold_macro_gcpan xmacro.xdly.gcpan xmacro.xdly.xan 1e9
rhold_macro_gfnan xmacro.xdly.gfnan xmacro.xdly.xan 1e9
rhold_macro_gfpan xmacro.xdly.gfpan xmacro.xdly.xan 1e9
rhold_macro_gcnbp xmacro.xdly.gcnbp xmacro.xdly.xbp 1e9
rhold_macro_gcpbp xmacro.xdly.gcpbp xmacro.xdly.xbp 1e9
rhold_macro_gfnbp xmacro.xdly.gfnbp xmacro.xdly.xbp 1e9
rhold_macro_gfpbp xmacro.xdly.gfpbp xmacro.xdly.xbp 1e9
rhold_macro_gcnbn xmacro.xdly.gcnbn xmacro.xdly.xbn 1e9
rhold_macro_gcpbn xmacro.xdly.gcpbn xmacro.xdly.xbn 1e9
rhold_macro_gfnbn xmacro.xdly.gfnbn xmacro.xdly.xbn 1e9
rhold_macro_gfpbn xmacro.xdly.gfpbn xmacro.xdly.xbn 1e9

* xload
rhold_load_gcnap xload.gcnap xload.xap 1e9
rhold_load_gcpap xload.gcpap xload.xap 1e9
rhold_load_gfnap xload.gfnap xload.xap 1e9
rhold_load_gfpap xload.gfpap xload.xap 1e9
rhold_load_gcnan xload.gcnan xload.xan 1e9
rhold_load_gcpan xload.gcpan xload.xan 1e9
rhold_load_gfnan xload.gfnan xload.xan 1e9
rhold_load_gfpan xload.gfpan xload.xan 1e9
rhold_load_gcnbp xload.gcnbp xload.xbp 1e9
rhold_load_gcpbp xload.gcpbp xload.xbp 1e9
rhold_load_gfnbp xload.gfnbp xload.xbp 1e9
rhold_load_gfpbp xload.gfpbp xload.xbp 1e9
rhold_load_gcnbn xload.gcnbn xload.xbn 1e9
rhold_load_gcpbn xload.gcpbn xload.xbn 1e9
rhold_load_gfnbn xload.gfnbn xload.xbn 1e9
rhold_load_gfpbn xload.gfpbn xload.xbn 1e9
