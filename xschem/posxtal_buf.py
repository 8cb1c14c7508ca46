#!/usr/bin/env python3
"""Types out xschem/posxtal_buf.sch from the device table below.

Run from the project's root: python3 xschem/posxtal_buf.py xschem/posxtal_buf.sch
"""
import sys

NMOS = {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)}
PMOS = {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)}
TWO = {'P': (0, -30), 'M': (0, 30)}

# name, symbol, x, y, attributes, pins, reason
DEVICES = [
    ('M11', 'nmos', -400, 280, 'w=4u l=20u ng=4', dict(D='pbias', G='NB', S='VSS', B='VSS'),
     'four NB units, 0.4 uA'),
    ('M12', 'pmos', -400, -40, 'w=2u l=1u ng=2', dict(S='VDDB', G='pbias', D='pbias', B='VDDB'),
     'diode of two P units, 0.2 uA each'),
    ('M13', 'pmos', 0, -40, 'w=2u l=1u ng=2', dict(S='VDDB', G='pbias', D='nbias', B='VDDB'),
     'two P units, 0.4 uA'),
    ('M14', 'nmos', 0, 280, 'w=2u l=1u ng=2', dict(D='nbias', G='nbias', S='VSS', B='VSS'),
     'diode of two short N units, 0.2 uA each'),
    ('M1', 'pmos', 400, -40, 'w=4u l=0.5u', dict(S='VDDB', G='trip', D='trip', B='VDDB'),
     'replica of M4, trip one VSG at 1.6 uA below VDDB'),
    ('M2', 'nmos', 400, 120, 'w=0.5u l=0.5u', dict(D='trip', G='trip', S='replica_low', B='VSS'),
     'replica of M5'),
    ('M3', 'nmos', 400, 280, 'w=8u l=1u ng=8', dict(D='replica_low', G='nbias', S='VSS', B='VSS'),
     'eight short units, 1.6 uA'),
    ('C1', 'cmim', 800, 120, 'w=10e-6 l=10e-6', dict(P='trip', M='VSS'),
     '150 fF holds the trip level against the 10 MHz current of R1'),
    ('R1', 'rhigh', 800, -200, 'w=0.5e-6 l=340e-6', dict(P='trip', M='sense'),
     '1 Mohm, high-pass corner near 1 MHz, half the capacitance of 2 Mohm on sense'),
    ('C2', 'cmim', 1200, -200, 'w=8e-6 l=8e-6', dict(P='IN', M='sense'),
     '96 fF coupling, IN sees about 40 fF when drawn'),
    ('M4', 'pmos', 1600, -40, 'w=4u l=0.5u', dict(S='VDDB', G='sense', D='first', B='VDDB'),
     '2 um2, sets the trip against M6, 2.2 mV sigma offset to M1'),
    ('M5', 'nmos', 1600, 120, 'w=0.5u l=0.5u', dict(D='first', G='sense', S='input_low', B='VSS'),
     'small, since M6 and not M5 sets the trip'),
    ('M6', 'nmos', 1600, 280, 'w=8u l=1u ng=8', dict(D='input_low', G='nbias', S='VSS', B='VSS'),
     'copy of M3, short so that its drain holds little charge in triode'),
    ('M7', 'nmos', 2000, 120, 'w=0.3u l=0.13u', dict(D='second', G='first', S='VSS', B='VSS'),
     'minimum load on first'),
    ('M8', 'pmos', 2000, -40, 'w=0.3u l=0.13u', dict(S='VDDB', G='first', D='second', B='VDDB'),
     'minimum load on first'),
    ('M9', 'nmos', 2400, 120, 'w=0.3u l=0.13u', dict(D='OUT', G='second', S='VSS', B='VSS'),
     '1.2 ns fall into 100 fF at tt, little crowbar current'),
    ('M10', 'pmos', 2400, -40, 'w=0.6u l=0.13u', dict(S='VDDB', G='second', D='OUT', B='VDDB'),
     '1.2 ns rise into 100 fF at tt, little crowbar current'),
]

WIRES = [('C3', 'sense', 1200, 120, '3f'), ('C4', 'first', 2000, 320, '3f'), ('C5', 'second', 2400, 320, '3f'),
         ('C6', 'OUT', 2800, 120, '5f'), ('C7', 'trip', 800, 360, '3f'), ('C8', 'pbias', -400, 440, '3f'),
         ('C9', 'nbias', 0, 440, '3f'), ('C10', 'input_low', 1600, 440, '1f'), ('C11', 'replica_low', 400, 440, '1f')]

PINS = [('iopin', 'VDDB'), ('iopin', 'VSS'), ('ipin', 'NB'), ('ipin', 'IN'), ('opin', 'OUT')]

out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {posxtal clock buffer, typed out by xschem/posxtal_buf.py} -400 -560 0 0 0.4 0.4 {}']
label = [0]


def pin_label(x, y, net):
    label[0] += 1
    flip = 1 if x >= 0 else 0
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, label[0], net))


out.append('T {Input inverter M4-M6 biased at the trip point of its replica M1-M3 through R1,'
           ' so that IN sets no DC level and the duty cycle stays near 50 %.'
           ' M6 limits the pull-down of first to 1.6 uA, and its short units come from NB through M11-M14.}'
           ' -400 -480 0 0 0.3 0.3 {}')
for k, (kind, net) in enumerate(PINS):
    out.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, -400 + 40 * k, k + 1, net))

for name, sym, x, y, attrs, pins, reason in DEVICES:
    if sym in ('nmos', 'pmos'):
        model = 'sg13_lv_' + sym
        fingers = '' if 'ng=' in attrs else ' ng=1'
        out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s %s%s m=1 model=%s spiceprefix=X}'
                   % (model, x, y, name, attrs, fingers, model))
        geometry = NMOS if sym == 'nmos' else PMOS
    elif sym == 'cmim':
        out.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim %s m=1 spiceprefix=X}'
                   % (x, y, name, attrs))
        geometry = TWO
    else:
        out.append('C {sg13g2_pr/rhigh.sym} %d %d 0 0 {name=%s %s model=rhigh body=sub! spiceprefix=X b=0 m=1\n'
                   'value="expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )"}'
                   % (x, y, name, attrs))
        geometry = TWO
    for pin, net in pins.items():
        dx, dy = geometry[pin]
        pin_label(x + dx, y + dy, net)
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (reason, x + 90, y - 10))

for name, net, x, y, c in WIRES:
    out.append('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}' % (x, y, name, c))
    pin_label(x, y - 30, net)
    pin_label(x, y + 30, 'VSS')
    out.append('T {wire load} %d %d 0 0 0.2 0.2 {}' % (x + 40, y - 10))

open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
