NOMINAL_STEP = 4e-3


def thresholds(header, netlist, folder, vdd, codes):
    """The specification's nominal 4 mV a step, in place of the measured DAC curve.

    It simulates nothing. The characterisation calls it with the arguments of
    mesorx.slicer_dac.thresholds, which replaces it.
    """
    return {code: code * NOMINAL_STEP for code in codes}
