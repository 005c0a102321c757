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

# Log range intercept current, a fixed fraction of VREF / R1
I_LOG_REF_A = 10e-9

# Calibration temperature of the production test
CAL_TEMP_C = 27.0

# rppd body coefficients, tc1 and tc2 of the kit's model res_rppd in its
# ngspice resistor models, about the r3_cmc default tnom of 27 C. The head
# resistance of each segment has its own tc1rc, left out here because it is
# about 1 % of a 23.92 um segment.
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_TNOM_C = 27.0

# Segments of Rf and of the log element's source resistor Rs, all of one size
RF_SEGMENTS = 8
RS_SEGMENTS = 66

# Closed Rf T at typical, from the model's switch block run (waimon
# datasheet, Model figures), which the linear transimpedance holds besides Rf
RF_SWITCH_OHM = 285.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_C_K) / CHARGE


def rppd_ratio(temp_c, reference_c):
    """R(temp_c) / R(reference_c) of an rppd body."""
    def scale(temp):
        dt = temp - RPPD_TNOM_C
        return 1 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt

    return scale(temp_c) / scale(reference_c)


def photodiode_leakage(temp_c):
    return LEAKAGE_A * 2 ** ((temp_c - LEAKAGE_T0_C) / LEAKAGE_DOUBLING_C)
