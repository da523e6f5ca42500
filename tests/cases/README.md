# tests/cases

Inputs of the measurement scripts' tests. Every .dat file here is generated, not hand-written:
codes_*.dat and nodes_*.dat by make_codes_cases.py, pm_*.dat by pm_make.py, settle_*.dat by
settle_make.py, trim_*.dat by trim_make.py (each writes a known answer, or a garbled or missing
input that must fail). Run a generator from the project's root to write its files again.

flow_*.txt are hand-written, not generated: short excerpts in the form of the stock flow's own logs
and of the detailed router's report, each with a known answer or a garbled or missing part
(tests/test_flow.py). tests/test_model.py and tests/test_logic.py write their inputs themselves.
