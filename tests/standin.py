"""Stand-ins shared by the characteriser's tests."""


class EveryInput:
    """A netlist's stages under which every input is a candidate side input."""

    def near(self, output, inputs):
        return set(inputs)

    def own(self, pin, inputs):
        return set(inputs)

    def has_gates(self):
        return False

    def gates_on(self, state):
        return 0

    def entering(self, pin, inputs):
        return []

    def levels(self, state):
        return dict(state)
