import numpy as np

NODES = ("sp", "sn", "xp", "xn")


def harmonics_of(waveform, count):
    """Fourier coefficients c_k, k = -count .. count, of one period sampled uniformly."""
    samples = len(waveform)
    if samples < 4 * count + 1:
        raise ValueError(f"{samples} samples cannot carry {count} harmonics")
    spectrum = np.fft.fft(waveform) / samples
    return {k: spectrum[k % samples] for k in range(-count, count + 1)}


def waveform_of(coefficients, samples):
    """One period, sampled uniformly, from Fourier coefficients {k: c_k}."""
    spectrum = np.zeros(samples, dtype=complex)
    for k, value in coefficients.items():
        spectrum[k % samples] += value
    return np.fft.ifft(spectrum) * samples


def conversion_matrix(waveform, harmonics):
    """Toeplitz matrix C[n, m] = c_(n - m) that multiplies a periodic coefficient into a
    signal held as components at w0 + n w_lo, n = -harmonics .. harmonics."""
    coefficients = harmonics_of(waveform, 2 * harmonics)
    size = 2 * harmonics + 1
    matrix = np.zeros((size, size), dtype=complex)
    for row in range(size):
        for column in range(size):
            matrix[row, column] = coefficients[row - column]
    return matrix


class Quad:
    """Passive switching quad between a Thevenin source at SP/SN and the IF nodes XP/XN.

    Each switch carries its conductance and cubic coefficient as waveforms over one LO period
    (from its DC fit at the gate voltage of each instant). impedance(node pair, f) gives the
    2x2 impedance matrix of the SP/SN side ("rf") or the XP/XN side ("if") with every switch
    off; at a negative frequency it is the conjugate of the positive one.
    """

    def __init__(self, switches, impedance, f_lo, harmonics):
        self.switches = switches    # [(rf node, if node, g1 waveform, g3 waveform, g2 waveform)]
        self.impedance = impedance
        self.f_lo = f_lo
        self.harmonics = harmonics
        self.size = 2 * harmonics + 1

    def index(self, node, n):
        return NODES.index(node) * self.size + n + self.harmonics

    def _impedance(self, side, frequency):
        matrix = self.impedance(side, abs(frequency))
        return matrix if frequency >= 0 else matrix.conjugate()

    def solve(self, f0, source, currents=None):
        """Node components at f0 + n f_lo for open-circuit source components at SP and SN
        (source = {(node, n): value}) and nonlinear currents out of each node
        (currents = {(node, n): value}). Returns {(node, n): value}."""
        total = 4 * self.size
        admittance = np.zeros((total, total), dtype=complex)
        for rf_node, if_node, conductance, *_ in self.switches:
            matrix = conversion_matrix(conductance, self.harmonics)
            a = NODES.index(rf_node) * self.size
            b = NODES.index(if_node) * self.size
            block = slice(a, a + self.size), slice(b, b + self.size)
            admittance[a:a + self.size, a:a + self.size] += matrix
            admittance[b:b + self.size, b:b + self.size] += matrix
            admittance[block] -= matrix
            admittance[b:b + self.size, a:a + self.size] -= matrix

        impedance = np.zeros((total, total), dtype=complex)
        for n in range(-self.harmonics, self.harmonics + 1):
            frequency = f0 + n * self.f_lo
            for side, pair in (("rf", ("sp", "sn")), ("if", ("xp", "xn"))):
                matrix = self._impedance(side, frequency)
                for row, node_row in enumerate(pair):
                    for column, node_column in enumerate(pair):
                        impedance[self.index(node_row, n), self.index(node_column, n)] = matrix[row, column]

        drive = np.zeros(total, dtype=complex)
        for (node, n), value in source.items():
            drive[self.index(node, n)] += value
        if currents:
            injected = np.zeros(total, dtype=complex)
            for (node, n), value in currents.items():
                injected[self.index(node, n)] += value
            drive -= impedance @ injected

        # RF side: v = v_oc - Z i_out. IF side: v = Z i_in = -Z i_out. Both read v + Z i_out = drive.
        voltages = np.linalg.solve(np.eye(total) + impedance @ admittance, drive)
        return {(node, n): voltages[self.index(node, n)]
                for node in NODES for n in range(-self.harmonics, self.harmonics + 1)}

    def currents_out(self, voltages):
        """Linear currents out of each node into the switches, {(node, n): value}."""
        result = {}
        for node in NODES:
            for n in range(-self.harmonics, self.harmonics + 1):
                result[(node, n)] = 0
        for rf_node, if_node, conductance, *_ in self.switches:
            matrix = conversion_matrix(conductance, self.harmonics)
            across = np.array([voltages[(rf_node, n)] - voltages[(if_node, n)]
                               for n in range(-self.harmonics, self.harmonics + 1)])
            flow = matrix @ across
            for position, n in enumerate(range(-self.harmonics, self.harmonics + 1)):
                result[(rf_node, n)] += flow[position]
                result[(if_node, n)] -= flow[position]
        return result

    def cubic_currents(self, voltages, samples=256):
        """IM3 currents at 2 w1 - w2 out of each node for two equal tones whose linear
        response is voltages: (3/4) g3(t) p(t)^2 conj(p(t)) along each switch."""
        result = {(node, n): 0 for node in NODES for n in range(-self.harmonics, self.harmonics + 1)}
        for rf_node, if_node, _, cubic, _ in self.switches:
            across = {n: voltages[(rf_node, n)] - voltages[(if_node, n)]
                      for n in range(-self.harmonics, self.harmonics + 1)}
            envelope = waveform_of(across, samples)
            cubic_samples = np.interp(np.arange(samples) / samples,
                                      np.arange(len(cubic)) / len(cubic), cubic)
            product = 0.75 * cubic_samples * envelope**2 * envelope.conjugate()
            flow = harmonics_of(product, self.harmonics)
            for n in range(-self.harmonics, self.harmonics + 1):
                result[(rf_node, n)] += flow[n]
                result[(if_node, n)] -= flow[n]
        return result

    def square_currents(self, first, second, samples=256):
        """IM2 currents at w2 - w1 out of each node, for the linear responses of tone 1 and
        tone 2 (each solved in its own frame): g2(t) p2(t) conj(p1(t)) along each switch."""
        result = {(node, n): 0 for node in NODES for n in range(-self.harmonics, self.harmonics + 1)}
        for rf_node, if_node, _, _, square in self.switches:
            envelopes = []
            for voltages in (first, second):
                across = {n: voltages[(rf_node, n)] - voltages[(if_node, n)]
                          for n in range(-self.harmonics, self.harmonics + 1)}
                envelopes.append(waveform_of(across, samples))
            square_samples = np.interp(np.arange(samples) / samples,
                                       np.arange(len(square)) / len(square), square)
            flow = harmonics_of(square_samples * envelopes[1] * envelopes[0].conjugate(), self.harmonics)
            for n in range(-self.harmonics, self.harmonics + 1):
                result[(rf_node, n)] += flow[n]
                result[(if_node, n)] -= flow[n]
        return result

    def mixed_currents(self, voltages, second, samples=256):
        """IM3 currents out of each node from each switch's g2 acting on the product of the
        first-order tone and the common-mode second-order voltages across it.

        second = {node: (sum, difference)} holds, at each net, the real phasor at the tones'
        sum frequency (2 w1) and at their difference (w1 - w2) for the product wanted: the
        IM3 envelope is g2(t) (sum conj(p(t)) + difference p(t))."""
        result = {(node, n): 0 for node in NODES for n in range(-self.harmonics, self.harmonics + 1)}
        for rf_node, if_node, _, _, square in self.switches:
            across = {n: voltages[(rf_node, n)] - voltages[(if_node, n)]
                      for n in range(-self.harmonics, self.harmonics + 1)}
            envelope = waveform_of(across, samples)
            total = second[rf_node][0] - second[if_node][0]
            difference = second[rf_node][1] - second[if_node][1]
            square_samples = np.interp(np.arange(samples) / samples,
                                       np.arange(len(square)) / len(square), square)
            product = square_samples * (total * envelope.conjugate() + difference * envelope)
            flow = harmonics_of(product, self.harmonics)
            for n in range(-self.harmonics, self.harmonics + 1):
                result[(rf_node, n)] += flow[n]
                result[(if_node, n)] -= flow[n]
        return result
