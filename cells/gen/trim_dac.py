#!/usr/bin/env python3
# writes cells/trim_dac.spice
from devices import *

BITS = 7
DIODE_UNITS = 65
UNIT_WIDTH, UNIT_LENGTH = 4, 20

unit = 'w=%g l=%g nf=1 %s' % (UNIT_WIDTH, UNIT_LENGTH, junctions(UNIT_WIDTH))
ports = ' '.join('t%d' % k for k in range(BITS - 1, -1, -1))
L = ['* %d-bit offset-binary trim DAC steering PMOS unit currents between tl and tr' % BITS,
     '.subckt trim_dac vdd vss %s half iref tl tr' % ports, '']

L.append('* Every unit is its own W=%g L=%g instance, because the corner Vt shift of the' % (UNIT_WIDTH, UNIT_LENGTH))
L.append('* models scales with total width and would skew wide multi-finger bits.')
L.append('* Units are pfet_01v8, whose Vt matches about twice as well as the lvt device.')
L.append('* reference diode, %d units for a %.1f nA unit current from 1 uA' % (DIODE_UNITS, 1000.0 / DIODE_UNITS))
for i in range(1, DIODE_UNITS + 1):
    L.append('xpd%d iref iref vdd vdd %s %s' % (i, P, unit))
L.append('')

for k in range(BITS - 1, -1, -1):
    count = 2**k
    L.append('* bit %d, %d unit%s' % (k, count, 's' if count > 1 else ''))
    L += inverter('i%da' % k, 't%d' % k, 't%db' % k)
    L += inverter('i%db' % k, 't%db' % k, 't%dd' % k)
    for i in range(1, count + 1):
        L.append('xu%d_%d d%d iref vdd vdd %s %s' % (k, i, k, P, unit))
    L.append(mos('sr%d' % k, 'tr', 't%db' % k, 'd%d' % k, 'vdd', PL, 0.42, 0.35, comment='to tr for a 1, lvt to pass at ss_cold'))
    L.append(mos('sl%d' % k, 'tl', 't%dd' % k, 'd%d' % k, 'vdd', PL, 0.42, 0.35))
    L.append('')

L.append('* half cell, one unit on tl or dumped to vss. With it on, code %s is the' % ('1' + '0' * (BITS - 1)))
L.append('* balanced DAC, and without it every code sits half a step up.')
L += inverter('iha', 'half', 'halfb')
L += inverter('ihb', 'halfb', 'halfd')
L.append('xuh dh iref vdd vdd %s %s' % (P, unit))
L.append(mos('shl', 'tl', 'halfb', 'dh', 'vdd', PL, 0.42, 0.35))
L.append(mos('shd', 'vss', 'halfd', 'dh', 'vdd', PL, 0.42, 0.35))
L.append('.ends trim_dac')
write_cell('trim_dac', L)
