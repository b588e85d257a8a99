# Flow test inputs

`timing_slow.rpt`, `route_drc_three.rpt` and `report_metrics.json` are copies of reports that
`flow/flow.py` and the flow wrote in runs made while designing; the DRC report comes from a
run whose detailed routing was cut short so that violations were left. The other files were
written for the tests in the shape of those reports, and the garbled ones are broken on
purpose.
