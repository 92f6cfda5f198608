"""Writes cubic.txt and quintic.txt, polynomials in the layout of ngspice's wrdata."""
import os

import numpy as np

POLYNOMIALS = {
    "cubic.txt": [1.2e-3, -0.03, 0.1, 0.4],
    "quintic.txt": [4.2e-5, 3.9e-4, -1.03e-3, -7.1e-4, 2.5e-2, -0.6],
}


def main():
    folder = os.path.dirname(os.path.abspath(__file__))
    swing = np.round(np.arange(-20, 21) * 1e-3, 6)
    for name, coefficients in POLYNOMIALS.items():
        current = sum(c * swing**power for power, c in enumerate(coefficients))
        with open(os.path.join(folder, name), "w") as handle:
            for x, y in zip(swing, current):
                handle.write(f"{x: .10e} {y: .10e} \n")


if __name__ == "__main__":
    main()
