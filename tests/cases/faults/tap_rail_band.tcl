# Planted fault: the tap cell's rail bands ::fault_tap_band nm deep, not the
# template's tap_rail_band. At 0 its inverse implants run to the rails, as
# the logic cells' own do not, and two taps diagonal across a shared rail
# meet corner to corner; one grid step under the band's depth, the band is
# too narrow where it stands alone.
tap_implants $::fault_tap_band
