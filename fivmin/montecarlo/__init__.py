# Monte Carlo sweep, intervals and cross-checks
