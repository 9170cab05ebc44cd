/* Preloaded under ngspice by tests/test_cosim_memory.py. Every byte that realloc()
 * adds is filled with the int pair {1, 0}, which reads as a Digital_t of ONE and
 * STRONG, so a simulator that trusts new memory to start at ZERO shows it. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <malloc.h>
#include <stdint.h>
#include <string.h>

static void *(*real_realloc)(void *, size_t);

void *realloc(void *old, size_t size)
{
    size_t before = old ? malloc_usable_size(old) : 0;
    char *grown;
    size_t at;

    if (!real_realloc)
        real_realloc = (void *(*)(void *, size_t))dlsym(RTLD_NEXT, "realloc");
    grown = real_realloc(old, size);
    if (grown)
        for (at = before; at + 4 <= size; at += 4) {
            int32_t word = (at / 4) % 2 == 0 ? 1 : 0;
            memcpy(grown + at, &word, 4);
        }
    return grown;
}
