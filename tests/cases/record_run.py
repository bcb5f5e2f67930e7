import argparse
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description="copy a bench run's records into a test case, marked with their source")
    parser.add_argument("run", type=Path)
    parser.add_argument("case", type=Path)
    parser.add_argument("--source", required=True)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args()

    args.case.mkdir(parents=True, exist_ok=True)
    for name in args.names:
        text = (args.run / name).read_text()
        (args.case / name).write_text(f"# recorded by tests/cases/record_run.py from {args.source}\n" + text)


if __name__ == "__main__":
    main()
