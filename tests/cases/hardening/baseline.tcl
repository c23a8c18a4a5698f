# the inverter as the template draws it; every rule must pass
