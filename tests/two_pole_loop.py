import numpy as np

FREQUENCY = np.logspace(1, 9, 321)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def exact(gain, first_hz, second_hz):
    # unity crossing of the two-pole loop, solved on a fine grid
    frequency = np.logspace(1, 9, 2_000_001)
    loop = two_pole(gain, first_hz, second_hz, frequency)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]
