"""Measurements of the VGA's benches: each module reads what its deck wrote in the run folder and
prints its figures as `name = number` lines. A missing, short or garbled input is an error (exit 2),
never a figure."""
