"""Windmill-divider and switch-driver cells for IHP SG13G2."""

__version__ = "0.1.0"
