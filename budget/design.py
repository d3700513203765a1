import math

# clock and band
SAMPLE_RATE = 256e6
PERIOD = 1.0 / SAMPLE_RATE
OSR = 64
BAND_EDGE = SAMPLE_RATE / (2 * OSR)
NOISE_BAND_LOW = 10e3

# full scale, differential
FULL_SCALE_PEAK = 0.8
# the -6 dBFS test tone is taken as half scale
TEST_LEVEL = 0.5
TEST_LEVEL_RMS = FULL_SCALE_PEAK * TEST_LEVEL / math.sqrt(2)
SNDR_ROW_DB = 62.0
SNDR_STRETCH_DB = 66.0

# state scaling
G1 = 0.25
G2 = 0.08

# passives, per side
R_IN = 30e3
R_DAC = 30e3
R_2 = 60e3
R_S1_MIN = 100e3
C1 = PERIOD / (G1 * R_IN)
C2 = PERIOD * G1 / (G2 * R_2)
BANK_LOW = 0.72
BANK_HIGH = 1.44
BANK_CODES = 16

# res_high_po sheet resistance in ohm per square, and its temperature coefficient
SHEET_NOMINAL = 325.0
SHEET_LOW = 277.0
SHEET_HIGH = 370.0
RESISTOR_TEMPCO = 0.51e-3
RESISTOR_TNOM = 27.0

# summer; the direct path is fed from a tap that divides the dac swing by 7 per side
SUMMER_TAU = 4e-9
DIRECT_ATTENUATION = 1.0 / 7.0
SUMMER_NODE_CAP = 25e-15

# first OTA noise
OTA1_GM = 1.2e-3
OTA_NOISE_GAMMA = 2.0 / 3.0
OTA_EXCESS_NOISE = 1.0
NOISE_TEMP_C = 85.0

# clock jitter
JITTER_RMS = 2e-12
TRANSITION_RATE = 0.59

# allowances not computed here
SECOND_STAGE_ALLOWANCE = 20e-6
DISTORTION_ALLOWANCE = 71e-6

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
