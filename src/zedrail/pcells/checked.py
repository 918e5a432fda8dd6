"""Errors raised inside a PCell's produce, kept so that `place()` can raise them again.

KLayout catches an exception in produce_impl, prints it and leaves the cell empty; a layout must
never go on with a device silently missing.
"""

errors: list = []


def record(produce):
    """Wrap a produce_impl so that its exception is kept before KLayout swallows it."""
    def wrapped(self):
        try:
            produce(self)
        except Exception as e:
            errors.append(str(e))
            raise
    return wrapped
