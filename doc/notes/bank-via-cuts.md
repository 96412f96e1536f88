# Via areas with no cut

A first LVS of the bank found each driver's output cut off from its gate line. The via1 area that joins them had been placed at a centre off the 5 nm grid, and its width rounded to 0.265 um, an odd number of Magic's internal units. Magic keeps such an area but writes no cut into the GDS. The layout script's paint helper now widens any via area of odd size by one internal unit.
