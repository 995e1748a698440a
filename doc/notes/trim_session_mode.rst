.. ===========================================================================
.. trim_session_mode.rst  Trim session without the kit's compatibility mode
.. ===========================================================================

Trim bench session
==================

The trim bench keeps one ngspice session open for a whole mismatch sample
and first started it with ``ngspice -n -p``. The -n flag skips every
start-up file, including the one that signoff hands over through
SPICE_USERINIT_DIR, so the session ran without ``ngbehavior=hsa`` and its
log said that no compatibility mode was selected, while every plain deck
ran with "hs a". The kit's models evaluate differently without the mode,
so both offset rows were judged on other device equations than the rest of
the rows (run s1-ci read a worst trimmed residual of 1.07 mV that way).

The session now starts without -n and reads signoff's start-up file, and
the bench fails unless the session's opening lines show "Compatibility
modes selected" with hs and a. The unit test that runs ngspice on the Tian
loop deck reads the same start-up file (make unit takes it from a short
signoff run at tt) and checks its log the same way.
