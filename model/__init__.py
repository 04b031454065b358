class InputError(ValueError):
    """A characterisation file or a model input that cannot be used."""


class OutOfRange(InputError):
    """A case beyond what the characterisation covers: a code, a swing or a railed gain."""
