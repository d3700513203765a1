import math
from dataclasses import dataclass

from . import design


@dataclass(frozen=True)
class ThermalSplit:
    """Input-referred differential rms noise in volts over the band."""

    input_resistor: float
    dac_resistor: float
    ota: float

    @property
    def resistors(self):
        return math.hypot(self.input_resistor, self.dac_resistor)

    @property
    def total(self):
        return math.hypot(self.resistors, self.ota)


def resistance(nominal, sheet=design.SHEET_NOMINAL, temp_c=design.RESISTOR_TNOM):
    """res_high_po value for a sheet-resistance corner and temperature."""
    scale = sheet / design.SHEET_NOMINAL
    drift = 1.0 + design.RESISTOR_TEMPCO * (temp_c - design.RESISTOR_TNOM)
    return nominal * scale * drift


def thermal_split(r_in, r_dac, gm, temp_c,
                  gamma=design.OTA_NOISE_GAMMA,
                  excess=design.OTA_EXCESS_NOISE,
                  low=design.NOISE_BAND_LOW, high=design.BAND_EDGE):
    """First-integrator thermal noise, both sides, referred to the input.

    The DAC resistor's noise current is referred through R_in, and the OTA's
    input noise voltage through the noise gain 1 + R_in / R_dac.
    """
    four_kt = 4 * design.BOLTZMANN * (temp_c + design.ZERO_CELSIUS)
    band = high - low
    sides = 2
    input_resistor = sides * four_kt * r_in * band
    dac_resistor = sides * four_kt * r_in ** 2 / r_dac * band
    noise_gain = 1.0 + r_in / r_dac
    ota = sides * four_kt * gamma * excess / gm * noise_gain ** 2 * band
    return ThermalSplit(math.sqrt(input_resistor), math.sqrt(dac_resistor), math.sqrt(ota))


def first_integrator(temp_c=design.NOISE_TEMP_C, sheet=design.SHEET_HIGH, gm=design.OTA1_GM):
    r_in = resistance(design.R_IN, sheet, temp_c)
    r_dac = resistance(design.R_DAC, sheet, temp_c)
    return thermal_split(r_in, r_dac, gm, temp_c)
