import sys, json
# pin offsets
OFF = {'n': {'D': (20,-30), 'G': (-20,0), 'S': (20,30), 'B': (20,0)},
       'p': {'D': (20,30), 'G': (-20,0), 'S': (20,-30), 'B': (20,0)}}
SYM = {'nfet_01v8': 'n', 'nfet_01v8_lvt': 'n', 'pfet_01v8': 'p', 'pfet_01v8_lvt': 'p'}
AD = {
 'ad': "\"'int((nf+1)/2) * W/nf * 0.29'\"", 'pd': "\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
 'as': "\"'int((nf+2)/2) * W/nf * 0.29'\"", 'ps': "\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
 'nrd': "\"'0.29 / W'\"", 'nrs': "\"'0.29 / W'\""}

def emit(path, pins, devices, notes=()):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    label = 0
    for i, note in enumerate(notes):
        out.append('T {%s} -600 %d 0 0 0.3 0.3 {}' % (note, -400 + 40 * i))
    for i, (kind, name) in enumerate(pins):
        out.append('C {%s.sym} -600 %d 0 0 {name=p%d lab=%s}' % (kind, i * 40, i + 1, name))
    for i, dev in enumerate(devices):
        name, model, d, g, s, b, w, l, nf, why = dev
        col, row = i % 6, i // 6
        x, y = col * 420, row * 260
        kind = SYM[model]
        body = 'name=%s L=%s W=%s nf=%d mult=1 %s sa=0 sb=0 sd=0 model=%s spiceprefix=X' % (
            name, l, w, nf, ' '.join('%s=%s' % kv for kv in AD.items()), model)
        out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}' % (model, x, y, body))
        for pin, net in zip('DGSB', (d, g, s, b)):
            dx, dy = OFF[kind][pin]
            label += 1
            out.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x + dx, y + dy, label, net))
        out.append('T {%s} %d %d 0 0 0.15 0.15 {}' % (why, x + 40, y + 40))
    open(path, 'w').write('\n'.join(out) + '\n')

if __name__ == '__main__':
    spec = json.load(open(sys.argv[1]))
    emit(sys.argv[2], spec['pins'], spec['devices'], spec.get('notes', ()))
