# Test inputs of the flow parsers (tests/test_flow_parsers.py)

Made by drsar's flow code and the installed tools (Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321) on a small
test inverter with a p-tap guard ring (drawn with gdstk in a temporary folder; not a product cell). They are the
tools' own output files, renamed so that .gitignore does not hide them; machine paths are replaced by $PDK_ROOT.

| file | what it is |
|---|---|
| flow_magic_drc_count_errors.txt | the count section of Magic's output (tcl/drc.tcl) with a planted metal1 spacing error |
| flow_magic_listall_errors.txt | the `drc listall why` report written by tcl/drc.tcl for the same layout |
| flow_klayout_mr_clean_lyrdb.xml, flow_klayout_mr_errors_lyrdb.xml | sky130A_mr.drc reports (rule list shortened to three categories; the clean one is the error one with its items removed) |
| flow_netgen_{ok,w,short,pin}.out.txt / .json | netgen LVS report and JSON: clean; W just past the tolerance (property error); two nets shorted in the reference; an extra reference pin |

Magic's .ext and extresist .res.ext (the input of the RC rewrite, drsar.flow.pex.rewrite_res_ext) are not kept
here: extraction output is never committed. tests/test_flow_parsers.py makes them at test time from comp4, drawn
by drsar's generator in a temporary folder, with every net labelled and with the texts that name internal nets
removed (Magic then kills those nets' nodes). The tool reports the sign-off chain reads again (tests/test_flow_chain.py)
and the layouts with planted faults (tests/test_flow_faults.py, edits in tests/flow_gdsedit.py) are made at test time
too, from a fresh GDS of comp4 in a temporary folder.
