Openloop bench stopped where the pole pair sits high
====================================================

With the bleed sources, the openloop bench stopped with an error at two
crossing corners (ss_cold_vdd_high and ff_hot_rc_high), and a first
compensation candidate stopped it at ss_cold. The post printed that the fit
met its error limit with no complex pair from the UGB to 12 times the UGB,
and every openloop row at that corner went unmeasured.

Cause: the pole-pair fit covers 1/3 to 20 times the UGB, but it looked for
the pair only up to 12 times the UGB. A well-separated pair between the two
was ignored, and the fit then failed. The design's pair sits at 6 to 12
times the UGB at the locked corners.

Fix: the pair is looked for up to the top of the fitted band, 20 times the
UGB. A test loop with its pair at 15 times the UGB now gives its pair. At
the locked corners, the pair figures of the openloop data of the CI run are
unchanged, and both crossing corners give a pair (64 and 55 MHz at mid-supply).

Figures come from `make crossings` and from the post of the openloop bench
rerun on the data of those runs, on the design of f5deb75.
