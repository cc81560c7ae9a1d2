"""Benches of bgr500."""


class BenchError(RuntimeError):
    """A run that gives no figure, such as a missing log, a failed simulation or a wrong sweep."""

    code = 2


class DeadCore(BenchError):
    """A run whose VREF lies outside the live band, so the core is dead or stuck and the run is void."""

    code = 1
