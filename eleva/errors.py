class GeometryError(ValueError):
    """A cell parameter outside what the kit or the generator allows."""

    def __init__(self, field, value, legal):
        self.field, self.value, self.legal = field, value, legal
        super().__init__(f"{field} = {value!r}: {legal}")
