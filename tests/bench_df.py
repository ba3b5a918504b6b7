import time

from dldo_sizer import df, paper


def main():
    iunit = paper.unit_current()
    frequencies = paper.frequencies(64)
    loads = paper.loads(20)
    start = time.perf_counter()
    count = 0
    for beta in df.BETA_RANGE:
        for fs in frequencies:
            for iload in loads:
                df.analyze(paper.paper_loop(iunit, iload, beta, fs))
                count += 1
    elapsed = time.perf_counter() - start
    print(f"{count} points (64 F_S x 20 loads x 6 beta, modes 1 to 8) in {elapsed:.3f} s")


if __name__ == "__main__":
    main()
