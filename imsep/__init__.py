"""Process variation from the ASAP7 model files, written as statistical Liberty."""

__version__ = "0.1.0"
