# Logs of the logic bench (as .txt: the project ignores *.log), for tests/test_logic_bench.py

Written by the project's own benches (rtl/tb/), run by scripts/logic_bench.py on 2026-12-23; the
`$finish` line that vvp adds was dropped. Three were then edited by hand to make broken logs.

| file | from |
|---|---|
| check_pass_32.txt | tb_wake_seq on the RTL at 32 MHz (no failure) |
| check_fault_44.txt | tb_wake_seq on the netlist at 44 MHz, with tests/faults/wake_seq_one_sync_stage.patch applied (1414 failures, the first 20 printed) |
| check_truncated.txt | check_fault_44.txt cut after its 20th MISMATCH line: no LOGIC_RESULT, no LOGIC_DONE |
| check_garbled.txt | check_pass_32.txt with failures=0 changed to failures=O (a letter) |
| reset_pass.txt | tb_wake_seq_reset on the netlist (no unknown, no wrong output) |
| reset_fault.txt | tb_wake_seq_reset on the RTL with the same fault (2 wrong outputs) |
| reset_start_known.txt | reset_pass.txt with the start's outputs known and start_unknown=0 |
