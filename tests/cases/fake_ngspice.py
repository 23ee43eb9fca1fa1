import sys

mode = sys.argv[1]
count = 0
for line in sys.stdin:
    command = line.strip()
    count += 1
    print(f"ngspice {count} -> {command}", flush=True)
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command.startswith("print "):
        name = command.split()[1]
        if mode == "good":
            print(f"{name} = 1.9274e+03", flush=True)
        elif mode == "garbled":
            print(f"{name} = 1.92.74e+0x3", flush=True)
        elif mode == "truncated":
            sys.stdout.write(f"{name} = 1.9")
            sys.stdout.flush()
            sys.exit(0)
        elif mode == "error":
            print(f"Error: no such vector {name}", flush=True)
        elif mode == "twice":
            print(f"{name} = 1.0", flush=True)
            print(f"{name} = 2.0", flush=True)
        elif mode == "silent":
            pass
    elif command == "quit":
        break
