class InputError(ValueError):
    """A characterisation file or a model input that cannot be used."""
