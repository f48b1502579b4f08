"""Wood, a sizing tool for inductorless optical receiver front ends"""

__version__ = "0.1.0"
