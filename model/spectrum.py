from collections import defaultdict

MAX_ORDER = 3


class Series:
    """A signal split by order in the input amplitude, each order a two-tone spectrum.

    terms[order][(m1, m2)] is the coefficient of exp(j (m1 w1 + m2 w2) t), so a real tone
    of phasor V is {(1, 0): V/2, (-1, 0): conj(V)/2}.
    """

    def __init__(self, terms=None):
        self.terms = defaultdict(dict)
        for order, spectrum in (terms or {}).items():
            self.terms[order] = dict(spectrum)

    @classmethod
    def tones(cls, phasor1, phasor2):
        return cls({1: {(1, 0): phasor1 / 2, (-1, 0): phasor1.conjugate() / 2,
                        (0, 1): phasor2 / 2, (0, -1): phasor2.conjugate() / 2}})

    @classmethod
    def constant(cls, value):
        return cls({0: {(0, 0): value}})

    def __add__(self, other):
        result = Series(self.terms)
        for order, spectrum in other.terms.items():
            target = result.terms[order]
            for key, value in spectrum.items():
                target[key] = target.get(key, 0) + value
        return result

    def __mul__(self, other):
        if not isinstance(other, Series):
            return Series({order: {key: value * other for key, value in spectrum.items()}
                           for order, spectrum in self.terms.items()})
        result = Series()
        for order_a, spectrum_a in self.terms.items():
            for order_b, spectrum_b in other.terms.items():
                order = order_a + order_b
                if order > MAX_ORDER:
                    continue
                target = result.terms[order]
                for (a1, a2), value_a in spectrum_a.items():
                    for (b1, b2), value_b in spectrum_b.items():
                        key = (a1 + b1, a2 + b2)
                        target[key] = target.get(key, 0) + value_a * value_b
        return result

    __rmul__ = __mul__

    def __pow__(self, power):
        result = Series.constant(1.0)
        for _ in range(power):
            result = result * self
        return result

    def order(self, order):
        return Series({order: self.terms.get(order, {})})

    def at(self, order, key):
        return self.terms.get(order, {}).get(key, 0)


def polynomial(coefficients, variables, lowest=2):
    """Sum of the fitted monomials of degree lowest to 3 in the given Series variables."""
    total = Series()
    for powers, coefficient in coefficients.items():
        if not lowest <= sum(powers) <= MAX_ORDER:
            continue
        term = Series.constant(coefficient)
        for variable, power in zip(variables, powers):
            if power:
                term = term * variable ** power
        total = total + term
    return total
