.. ===========================================================================
.. slew_fit.rst  Slew fit on an edge that does not slew
.. ===========================================================================

Slew fit at ss_hot
==================

The model bench first failed at ss_hot with "the first stage gives more
than gm1 times vid at the steepest point". The fit takes the steepest slope
of out on each edge of the large step and finds the current limit of
limit tanh(gm1 vid / limit) that gives Cc times that slope. On the falling
edge at ss_hot the Miller current peaked at 79.5 uA with 136 mV across the
pair, 586 uS against a small-signal gm1 of about 470 uS (a rerun of the
bench's slew deck with o1 saved). The edge never slews: the pair stays in
its linear range, and the charge of the folding nodes adds a short peak of
current on top.

No finite limit reproduces such an edge, so the fit now marks it as not
slew limited and sets its limit to ten times the largest linear current of
the step, where the tanh takes off less than 0.4 %. The bench prints a line
for each such edge, and tests/fit.test holds the case. With it the bench
fits every corner, and settle_error_pct at ss_hot reads 3.8 %.
