# ota and bias schematic writer
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import emit

P = dict(pair_w=480, pair_nf=24, pair_l=0.35,
         load_w=240, load_nf=8, load_l=1, pc_w=80, pc_nf=8, pc_l=0.5,
         sink_w=80, sink_nf=12, cmc_w=53.33, cmc_nf=8, sink_l=1,
         nc_w=20, nc_nf=8, nc_l=0.3,
         fs_w=8, f_w=10, cl_w=10, cl_l=0.15)

def ota(path, p=P):
    pins = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'INP'), ('ipin', 'INN'), ('opin', 'OUTP'), ('opin', 'OUTN'),
            ('ipin', 'CMC'), ('ipin', 'VBP'), ('ipin', 'VBPC'), ('ipin', 'VBN'), ('ipin', 'VBNC')]
    tail_w = 3 * p['load_w']; tail_nf = 3 * p['load_nf']
    tc_w = 3 * p['pc_w']; tc_nf = 3 * p['pc_nf']
    d = [
     ('M1', 'pfet_01v8_lvt', 'FN', 'INP', 'TAIL', 'TAIL', p['pair_w'], p['pair_l'], p['pair_nf'], 'input pair 120 uA, W traded between gm and summing-node load'),
     ('M2', 'pfet_01v8_lvt', 'FP', 'INN', 'TAIL', 'TAIL', p['pair_w'], p['pair_l'], p['pair_nf'], 'input pair, body on its own source well'),
     ('M4', 'pfet_01v8_lvt', 'TAIL', 'VBPC', 'TC', 'VDD', tc_w, p['pc_l'], tc_nf, 'tail cascode, three load cascode units'),
     ('M7', 'pfet_01v8_lvt', 'OUTP', 'VBPC', 'LP', 'VDD', p['pc_w'], p['pc_l'], p['pc_nf'], 'PMOS cascode'),
     ('M8', 'pfet_01v8_lvt', 'OUTN', 'VBPC', 'LN', 'VDD', p['pc_w'], p['pc_l'], p['pc_nf'], 'PMOS cascode'),
     ('M9', 'nfet_01v8', 'OUTP', 'VBNC', 'FP', 'VSS', p['nc_w'], p['nc_l'], p['nc_nf'], 'NMOS cascode 80 uA, short for the folding pole'),
     ('M10', 'nfet_01v8', 'OUTN', 'VBNC', 'FN', 'VSS', p['nc_w'], p['nc_l'], p['nc_nf'], 'NMOS cascode'),
     ('M15', 'pfet_01v8_lvt', 'KP', 'VBP', 'VDD', 'VDD', p['fs_w'], p['load_l'], 1, 'clamp follower bias'),
     ('M16', 'pfet_01v8_lvt', 'KN', 'VBP', 'VDD', 'VDD', p['fs_w'], p['load_l'], 1, 'clamp follower bias'),
     ('M17', 'pfet_01v8_lvt', 'VSS', 'FP', 'KP', 'KP', p['f_w'], 0.35, 1, 'follower lifts the folding node to the clamp gate'),
     ('M18', 'pfet_01v8_lvt', 'VSS', 'FN', 'KN', 'KN', p['f_w'], 0.35, 1, 'follower'),
     ('M19', 'nfet_01v8', 'FP', 'KP', 'VSS', 'VSS', p['cl_w'], p['cl_l'], 1, 'clamp, off at rest, takes the excess tail current'),
     ('M20', 'nfet_01v8', 'FN', 'KN', 'VSS', 'VSS', p['cl_w'], p['cl_l'], 1, 'clamp'),
    ]
    # current sources from unit devices equal to the bias replicas, because the kit bins a device by its total width
    pu = ('pfet_01v8_lvt', 30, p['load_l'])
    nu = ('nfet_01v8', 6.667, p['sink_l'])
    def units(prefix, count, drain, gate, source, bulk, unit, why):
        return [('%s_%d' % (prefix, k), unit[0], drain, gate, source, bulk, unit[1], unit[2], 1, why if k == 0 else 'unit') for k in range(count)]
    d += units('M3', 24, 'TC', 'VBP', 'VDD', 'VDD', pu, 'tail 240 uA, 24 units of 10 uA')
    d += units('M5', 8, 'LP', 'VBP', 'VDD', 'VDD', pu, 'load 80 uA, Vdsat below 0.14 V at 125 C')
    d += units('M6', 8, 'LN', 'VBP', 'VDD', 'VDD', pu, 'load 80 uA')
    d += units('M11', 12, 'FP', 'VBN', 'VSS', 'VSS', nu, 'fixed sink 120 uA, 1.5 uA per um')
    d += units('M12', 12, 'FN', 'VBN', 'VSS', 'VSS', nu, 'fixed sink 120 uA')
    d += units('M13', 8, 'FP', 'CMC', 'VSS', 'VSS', nu, 'CMFB sink 80 uA, same units')
    d += units('M14', 8, 'FN', 'CMC', 'VSS', 'VSS', nu, 'CMFB sink 80 uA')
    emit(path, pins, d)

B = dict(u_w=1, u_l=2, uc_w=1, uc_l=0.5, sw_w=1,
         pr_w=30, pr_nf=1, pcr_w=10, pcr_nf=1,
         nr_w=6.667, ncr_w=2.5,
         tp_w=1.3, tp_l=1, cbp_w=2.667, tn_w=0.85, tn_l=4, cbn_w=0.625)

def bias(path, b=B):
    pins = [('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'IREF'), ('ipin', 'TRIM3'), ('ipin', 'TRIM2'), ('ipin', 'TRIM1'), ('ipin', 'TRIM0'),
            ('opin', 'VBP'), ('opin', 'VBPC'), ('opin', 'VBN'), ('opin', 'VBNC'), ('opin', 'VBCM'), ('iopin', 'ISRE')]
    u, ul, cw, cl, sw = b['u_w'], b['u_l'], b['uc_w'], b['uc_l'], b['sw_w']
    def mirror(tag, units, gate_sw, drain):
        # unit devices repeated, since the kit bins a multi-finger device by its total width
        group = [('MA%s_%d' % (tag, k), 'nfet_01v8', 'A' + tag, 'VGN', 'VSS', 'VSS', u, ul, 1, 'unit' if k else '%d units' % units)
                 for k in range(units)]
        return group + [
         ('MS' + tag, 'nfet_01v8', 'A' + tag, gate_sw, 'S' + tag, 'VSS', units * sw, 0.15, 1, 'switch below the cascode'),
         ('MC' + tag, 'nfet_01v8', drain, 'IREF', 'S' + tag, 'VSS', units * cw, cl, 1, 'cascode'),
        ]
    d = []
    # reference diode stack; VGNC is the IREF node itself
    d += [('MCR', 'nfet_01v8', 'IREF', 'IREF', 'SR', 'VSS', 30 * cw, cl, 1, 'cascode diode, 30 units'),
          ('MSR', 'nfet_01v8', 'SR', 'VDD', 'VGN', 'VSS', 30 * sw, 0.15, 1, 'always on, same drop as a trim switch'),
]
    d += [('MAR_%d' % k, 'nfet_01v8', 'VGN', 'VGN', 'VSS', 'VSS', u, ul, 1, 'unit' if k else 'reference diode, 30 units, long for matching') for k in range(30)]
    d += mirror('F', 24, 'VDD', 'VBP')
    d += mirror('3', 8, 'TRIM3', 'VBP')
    d += mirror('2', 4, 'TRIM2', 'VBP')
    d += mirror('1', 2, 'TRIM1', 'VBP')
    d += mirror('0', 1, 'TRIM0', 'VBP')
    d += mirror('5', 8, 'VDD', 'VBPC')
    # PMOS replica of the load, the trimmed current sets VBP
    d += [('MP1', 'pfet_01v8_lvt', 'XP', 'VBP', 'VDD', 'VDD', b['pr_w'], 1, 1, 'load replica at 10 uA'),
          ('MP2', 'pfet_01v8_lvt', 'VBP', 'VBPC', 'XP', 'VDD', b['pcr_w'], 0.5, 1, 'load cascode replica'),
          ('MP3', 'pfet_01v8_lvt', 'YP', 'VBPC', 'VDD', 'VDD', b['tp_w'], b['tp_l'], 1, 'triode, its drop sets the load Vds'),
          ('MP4', 'pfet_01v8_lvt', 'VBPC', 'VBPC', 'YP', 'VDD', b['cbp_w'], 0.5, 1, 'diode at the cascode density, 2.7 uA')]
    # PMOS copies feed the NMOS side
    r = b['pr_w'] / 10.0; rc = b['pcr_w'] / 10.0
    for tag, cur, node in (('5', 10, 'VBN'), ('7', 2.5, 'VBNC'), ('9', 10, 'VBCM')):
        d += [('MP' + tag, 'pfet_01v8_lvt', 'XQ' + tag, 'VBP', 'VDD', 'VDD', round(r * cur, 4), 1, 1, '%g uA copy' % cur),
              ('MP' + tag + 'C', 'pfet_01v8_lvt', node, 'VBPC', 'XQ' + tag, 'VDD', round(rc * cur, 4), 0.5, 1, 'cascode')]
    n = b['nr_w'] / 10.0; nc = b['ncr_w'] / 10.0
    d += [('MN1', 'nfet_01v8', 'VBN', 'VBNC', 'YN1', 'VSS', b['ncr_w'], 0.3, 1, 'NMOS cascode replica'),
          ('MN2', 'nfet_01v8', 'YN1', 'VBN', 'VSS', 'VSS', b['nr_w'], 1, 1, 'sink replica at 10 uA, 1.5 uA per um'),
          ('MN3', 'nfet_01v8', 'VBNC', 'VBNC', 'YN2', 'VSS', round(nc * 2.5, 4), 0.3, 1, 'diode at the cascode density'),
          ('MN4', 'nfet_01v8', 'YN2', 'VBNC', 'VSS', 'VSS', b['tn_w'], b['tn_l'], 1, 'triode, its drop sets the sink Vds'),
          ('MN5', 'nfet_01v8', 'VBCM', 'VBNC', 'YN3', 'VSS', b['ncr_w'], 0.3, 1, 'cascode'),
          ('MN6', 'nfet_01v8', 'YN3', 'VBCM', 'VSS', 'VSS', b['nr_w'], 1, 1, 'CMFB sink unit at 10 uA'),
          ('MN7', 'nfet_01v8', 'ISRE', 'VBNC', 'YN4', 'VSS', b['ncr_w'], 0.3, 1, 'cascode'),
          ('MN8', 'nfet_01v8', 'YN4', 'VBN', 'VSS', 'VSS', b['nr_w'], 1, 1, 'enhancer bias sink, 10 uA')]
    emit(path, pins, d)

if __name__ == '__main__':
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ota(os.path.join(here, 'ota.sch'))
    bias(os.path.join(here, 'bias.sch'))
