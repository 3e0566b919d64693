* CPU time of this ngspice process, echoed as cpu_s
* ngspice drops a child's stdout and strips backslashes, so the time comes back as a command file
.control
shell python3 -c "import os;p=os.getppid();s=open('/proc/%d/stat'%p).read();p=p if 'ngspice' in s.split()[1] else int(s.rsplit(')',1)[1].split()[1]);f=open('/proc/%d/stat'%p).read().rsplit(')',1)[1].split();open('cpu.cmd','w').write('%s.control%secho cpu_s%s=%s%.2f%s.endc%s'%('* cpu'+chr(10),chr(10),chr(32),chr(32),(int(f[11])+int(f[12]))/os.sysconf('SC_CLK_TCK'),chr(10),chr(10)))"
source cpu.cmd
.endc
.end
