"""Reader for ngspice wrdata files"""

import numpy as np


class WrdataError(Exception):
    pass


def read(path, columns):
    """Return the table of a wrdata file written with wr_vecnames, checked against its columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        if [word.lower() for word in header] != [word.lower() for word in columns]:
            raise WrdataError(f"{path} holds {' '.join(header) or 'nothing'},"
                              f" not {' '.join(columns)}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except OSError as error:
        raise WrdataError(f"can't read {path}: {error.strerror}")
    except (ValueError, UnicodeDecodeError) as error:
        raise WrdataError(f"can't read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(columns):
        raise WrdataError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path} holds a NaN or an infinity")
    return data
