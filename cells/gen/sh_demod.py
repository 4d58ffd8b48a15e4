#!/usr/bin/env python3
# writes cells/sh_demod.spice
from devices import *
L=['* two-bank sample-and-hold demodulator, each bank flipped around the buffer in turn',
'.subckt sh_demod vdd vss inp inn xn out sa0 sa0b sb0 sb0b h0 h0b sa1 sa1b sb1 sb1b h1 h1b tk tkb','']

# window resistor of each stage-2 output line, in legs of res_high_po
LEGS=20
LEG_LENGTH=202
def tg(name,a,b,gn,gp,wn,wp,comment):
    return [mos(name+'n',a,gn,b,'vss',NL,wn,0.15,comment=comment), mos(name+'p',a,gp,b,'vdd',PL,wp,0.35)]

L.append('* window resistors, one a line, each shared by the four plates that line feeds')
L.append('* Each capacitor averages its window through 2R, about 8.9 us with 1 pF at tt, so it keeps')
L.append('* exp(-18.75 us / RC) of its last value, 0.175 at ss_cold and 0.077 at ff_hot. One resistor a')
L.append('* line gives all four capacitors the same R, and the line node sits on R to stage 2, so it')
L.append('* settles within a microsecond and carries nothing from one window to the next.')
for line,source in (('p','inp'),('n','inn')):
    for k in range(LEGS):
        a = source if k==0 else 'r%s%d'%(line,k)
        b = 'w%s'%line if k==LEGS-1 else 'r%s%d'%(line,k+1)
        comment = '%d legs of 202 kOhm, 4.0 MOhm a line'%LEGS if k==0 else None
        L.append('xrw%s%d %s %s vss sky130_fd_pr__res_high_po w=0.35 l=%g'%(line,k,a,b,LEG_LENGTH)
                 + (' $ ' + comment if comment else ''))
L.append('')
L.append('* bypass while track is high, so the first windows after a release track fully')
L+=tg('byp','inp','wp','tk','tkb',0.42,0.42,'lvt, 2 Ron C is tens of ns')
L+=tg('byn','inn','wn','tk','tkb',0.42,0.42,None)
L.append('')
for k in (0,1):
    L.append('* bank %d hold capacitors'%k)
    L.append('xca%d ta%d ba%d sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF'%(k,k,k))
    L.append('xcb%d tb%d bb%d sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF'%(k,k,k))
    L.append('')
    L.append('* bank %d samples phase A straight and phase B crossed'%k)
    L+=tg('sat%d'%k,'wp','ta%d'%k,'sa%d'%k,'sa%db'%k,0.42,0.42,'lvt, minimum for low injection')
    L+=tg('sab%d'%k,'wn','ba%d'%k,'sa%d'%k,'sa%db'%k,0.42,0.42,None)
    L+=tg('sbt%d'%k,'wn','tb%d'%k,'sb%d'%k,'sb%db'%k,0.42,0.42,None)
    L+=tg('sbb%d'%k,'wp','bb%d'%k,'sb%d'%k,'sb%db'%k,0.42,0.42,None)
    L.append('')
    L.append('* bank %d hold switches'%k)
    L+=tg('hta%d'%k,'out','ta%d'%k,'h%d'%k,'h%db'%k,1,1,'1 um, its Ron sits inside the buffer loop')
    L+=tg('htb%d'%k,'out','tb%d'%k,'h%d'%k,'h%db'%k,1,1,None)
    L+=tg('hba%d'%k,'xn','ba%d'%k,'h%d'%k,'h%db'%k,0.42,0.42,'xn side, minimum for low plate parasitics')
    L+=tg('hbb%d'%k,'xn','bb%d'%k,'h%d'%k,'h%db'%k,0.42,0.42,None)
    L.append('')
L.append('* wire loads')
for line in ('p','n'):
    L.append('cww%s w%s vss 10f $ wire load, line node to four sampling switches'%(line,line))
for k in (0,1):
    for p in ('ta','tb'):
        L.append('cw%s%d %s%d vss 10f $ wire load, out-side plate route'%(p,k,p,k))
    for p in ('ba','bb'):
        L.append('cw%s%d %s%d vss 2f $ wire load, short xn-side plate route'%(p,k,p,k))
L.append('cwxn xn vss 5f $ wire load, xn route to the buffer')
L.append('.ends sh_demod')
write_cell('sh_demod', L)
