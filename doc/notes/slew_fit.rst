.. ===========================================================================
.. slew_fit.rst  Slew fit on an edge that does not slew
.. ===========================================================================

Slew fit at ss_hot
==================

The model bench first failed at ss_hot with "the first stage gives more
than gm1 times vid at the steepest point". The fit takes the steepest slope
of out on each edge of the large step and finds the current limit of
limit tanh(gm1 vid / limit) that gives Cc times that slope. On the falling
edge at ss_hot the Miller current that this slope implies is more than gm1
times the pair's input at that instant, so the edge is not slew limited:
the pair stays in its linear range, and a short peak of current rides on
top, which a first stage of one transconductance cannot give. A deck that
saved o1 through that edge was run once from the command line and not kept, so its
figures are not given here.

No finite limit reproduces such an edge, so the fit marks it as not slew
limited and sets its limit to ten times the largest linear current of the
step, where the tanh takes off less than 0.4 %. The bench prints a line for
each such edge, and tests/fit.test holds the case. With it the bench fits
every corner, and settle_error_pct at ss_hot reads 3.8 % (run s3-ci).
