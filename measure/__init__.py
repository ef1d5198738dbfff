class MeasureError(ValueError):
    """a waveform or an argument that cannot give a valid figure"""
