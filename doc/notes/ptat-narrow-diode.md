# f0 outside its limit at sf and fs from the PTAT's narrow diode

With the coefficient path in place, f0 read 768.7 Hz at sf_cold and 1251.5 Hz at fs_hot against
800 Hz to 1200 Hz (ac bench, extracted core).

- Cause: the diode side M1 was five narrow W = 2, L = 10 devices and M2 was built from W = 10, L = 5
  units. The narrow devices were chosen because the kit moves their threshold about 9 % further, which
  offset the low-threshold device's extra 4 mV at ss and ff. At sf and fs the kit moves the regular and
  the low-threshold nfets by the same 27 mV, so the 2.5 mV of M1 against M2 stood alone: I_P fell about
  4.6 % at sf and rose about 4.3 % at fs.
- Fix: M1 is one unit of M2 (two W = 10, L = 5 devices in series), so a shift common to the nfets
  cancels at every corner. M2 has three units in place of two and the low-threshold device is W = 6,
  L = 20 in place of W = 7, which restores the ratio and the coefficient. The low-threshold device's
  own 4 mV at ss and ff is no longer offset and stands in the f0 budget. The note on the one-unit PTAT
  has the figures.
