/* Preloaded into ngspice by the cosim start-up test: every byte that realloc adds to a block
 * gets the 8-byte word in REALLOC_FILL, so what stale memory holds is chosen, not left to the
 * heap's history. A Digital_t is two ints, state then strength, so 0x1 is {ONE, STRONG} and
 * 0x200000000 is {ZERO, HI_IMPEDANCE}. Without REALLOC_FILL, realloc is left as it is. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <malloc.h>
#include <stdint.h>
#include <stdlib.h>
#include <string.h>

void *realloc(void *old, size_t size)
{
    static void *(*next)(void *, size_t);
    size_t kept = old ? malloc_usable_size(old) : 0;  /* the bytes that the block brings */
    unsigned char *block;
    const char *fill = getenv("REALLOC_FILL");

    if (!next)
        next = (void *(*)(void *, size_t))dlsym(RTLD_NEXT, "realloc");
    block = next(old, size);
    if (block && fill && size > kept) {
        uint64_t word = strtoull(fill, NULL, 0);
        size_t at = (kept + 7) & ~(size_t)7;  /* whole words from the first one past the kept bytes */

        for (; at + sizeof word <= size; at += sizeof word)
            memcpy(block + at, &word, sizeof word);
    }
    return block;
}
