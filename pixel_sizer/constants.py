"""Physical constants"""

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12


def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / ELECTRON
