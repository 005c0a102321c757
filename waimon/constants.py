"""Shared constants"""

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C_K = 273.15

# Test currents of the linear range
I_LOW_A = 100e-9
I_HIGH_A = 10e-6

# Test currents of the log range, whose test high is the linear test-low injector
I_LOG_LOW_A = 10e-9
I_LOG_HIGH_A = I_LOW_A

# Photodiode leakage, 5 pA at 25 C, doubling every 10 C
LEAKAGE_A = 5e-12
LEAKAGE_T0_C = 25.0
LEAKAGE_DOUBLING_C = 10.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_C_K) / CHARGE


def photodiode_leakage(temp_c):
    return LEAKAGE_A * 2 ** ((temp_c - LEAKAGE_T0_C) / LEAKAGE_DOUBLING_C)
