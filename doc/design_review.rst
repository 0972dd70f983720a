Second review of the plan: cases
================================

Three cases found by reading the plan and the specification (nothing was simulated for the review
itself). Each held for the plan as written; each is now handled as below, and kept as a row of the
project's own configuration (``signoff/mixer.toml``) where a row can show it.

1. The IP could ship with the preset never released
----------------------------------------------------

If ``pre`` and ``ready`` were crossed between the sequencer and the core, or ``pre`` fell only after
250 ns, injection would stay off (R1 shorted, y held at vb_3) while every wake row still passed: the
system bench's gain, common mode, tone amplitude and power do not need injection, and the two-tone
bench drives ``pre`` from a bench source.

Handled: the system bench simulates ``im2_mixer`` as shipped, with its own wiring of ``pre``, ``ready``
and ``bias_ok``; only the sequencer's subcircuit is mapped onto its d_cosim view for that run. It
prints ``preset_released`` = 1 only if, by 250 ns after enable, ``pre`` at im2_core's pin has been high
and then low and ``ready`` is high; the project row ``wake_preset_released`` (at least 1) holds it at
every corner.

2. A drifting run end taken as the final value
----------------------------------------------

Taking the final IF common mode and tone amplitude from the end of the same short run would hide a slow
tail: a value still 15 mV from its true final at the run's end would make a 25 mV error read as 10 mV.

Handled: the system bench runs a second copy of im2_core in the same transient, enabled and with
``pre`` low from its own operating point, on the same LO and RF sources. Its IF common mode and 20 MHz
amplitude in the window 200-250 ns after enable are the final values that ``cm_error_mv`` and
``tone_error_db`` are measured against, and its drift from the window before is printed
(``ref_cm_drift_mv``, ``ref_tone_drift_db``) and held by the project rows
``wake_reference_steady_cm`` (at most 1 mV) and ``wake_reference_steady_tone`` (at most 0.1 dB).

3. A faster clock cuts the preset short
---------------------------------------

The preset lasts a fixed number of clock periods (N_PRE = 2 after a two-flop synchroniser), so a clock
above 32 MHz shortens it below what C1's charging and the bias settling were sized for, while every
bench runs at 32 MHz.

Handled: the port tables (README, docs/blocks.md, spice/im2_mixer.spice) give ``clk`` as 32 MHz at
most, and say that another frequency needs N_PRE and N_RDY worked out again from the minimum times in
ns; rtl/wake_seq.sv says the same beside its parameters. The datasheet is not written yet; when it is,
its port table carries the same line (listed in ``signoff/pending``).
