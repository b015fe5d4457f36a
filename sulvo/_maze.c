/* The router's inner loops (sulvo/routing.py): the A* maze search, conflicts between resources,
 * costs, and nearness of shapes.
 *
 * The search visits nodes, pushes them on the heap and breaks ties exactly as the reference search
 * in tests/reference_search.py does, so that both give the same path. Built with -ffp-contract=off so
 * that every sum and product is rounded as Python rounds it.
 */

#define PY_SSIZE_T_CLEAN
#include <Python.h>

#include <math.h>
#include <stdint.h>
#include <stdlib.h>
#include <string.h>

#define NO_LINK (-2)

typedef struct {
    double key;
    int64_t counter;
    int64_t node;
} Entry;

typedef struct {
    PyObject_HEAD
    int64_t real;               /* real nodes: 0 .. real - 1; virtual nodes follow */
    int64_t total;
    int64_t resources;          /* resource ids run from 0 to resources - 1; -1 is a link with nothing drawn */
    int ready;                  /* set up in full */
    int64_t *next_start, *next_other, *next_edge;
    int64_t *node_resource, *column, *at_x, *at_y;
    int64_t *link_start, *link_node, *link_resource;
    /* scratch, valid where the stamp equals the search's number */
    uint64_t search;
    uint64_t *seen, *finished, *wanted, *listed;
    double *best;
    int64_t *came_from, *came_first, *came_second;
    int8_t *came_count;
    int64_t *entry_head, *entry_tail;
    int64_t *entry_next, *entry_virtual, *entry_resource;
    int64_t entry_size, entry_capacity;
    Entry *heap;
    int64_t heap_size, heap_capacity;
} Maze;

/* integer arrays */

static int64_t *
read_integers(PyObject *sequence, const char *what, int64_t *length)
{
    PyObject *fast = PySequence_Fast(sequence, what);
    if (fast == NULL)
        return NULL;
    Py_ssize_t count = PySequence_Fast_GET_SIZE(fast);
    int64_t *values = PyMem_Malloc(sizeof(int64_t) * (count ? count : 1));
    if (values == NULL) {
        Py_DECREF(fast);
        PyErr_NoMemory();
        return NULL;
    }
    PyObject **items = PySequence_Fast_ITEMS(fast);
    for (Py_ssize_t index = 0; index < count; index++) {
        long long value = PyLong_AsLongLong(items[index]);
        if (value == -1 && PyErr_Occurred()) {
            PyMem_Free(values);
            Py_DECREF(fast);
            PyErr_Format(PyExc_TypeError, "%s: item %zd is not an integer", what, index);
            return NULL;
        }
        values[index] = value;
    }
    Py_DECREF(fast);
    *length = count;
    return values;
}

static int
check_start(const int64_t *start, int64_t length, int64_t size, const char *what)
{
    if (length < 1 || start[0] != 0 || start[length - 1] != size) {
        PyErr_Format(PyExc_ValueError, "%s does not span its lists", what);
        return -1;
    }
    for (int64_t index = 1; index < length; index++)
        if (start[index] < start[index - 1]) {
            PyErr_Format(PyExc_ValueError, "%s goes backwards at %lld", what, (long long)index);
            return -1;
        }
    return 0;
}

static int
check_range(const int64_t *values, int64_t length, int64_t low, int64_t high, const char *what)
{
    for (int64_t index = 0; index < length; index++)
        if (values[index] < low || values[index] >= high) {
            PyErr_Format(PyExc_ValueError, "%s: item %lld (%lld) is out of range", what, (long long)index,
                         (long long)values[index]);
            return -1;
        }
    return 0;
}

static void
maze_dealloc(Maze *self)
{
    int64_t *arrays[] = {self->next_start, self->next_other, self->next_edge, self->node_resource, self->column,
                         self->at_x, self->at_y, self->link_start, self->link_node, self->link_resource,
                         self->came_from, self->came_first, self->came_second, self->entry_head, self->entry_tail,
                         self->entry_next, self->entry_virtual, self->entry_resource};
    for (size_t index = 0; index < sizeof(arrays) / sizeof(arrays[0]); index++)
        PyMem_Free(arrays[index]);
    PyMem_Free(self->seen);
    PyMem_Free(self->finished);
    PyMem_Free(self->wanted);
    PyMem_Free(self->listed);
    PyMem_Free(self->best);
    PyMem_Free(self->came_count);
    PyMem_Free(self->heap);
    Py_TYPE(self)->tp_free((PyObject *)self);
}

static int
maze_init(Maze *self, PyObject *args, PyObject *kwargs)
{
    static char *keywords[] = {"next_start", "next_other", "next_edge", "node_resource", "column", "at_x", "at_y",
                               "link_start", "link_node", "link_resource", "resources", NULL};
    PyObject *lists[10];
    long long resources;
    if (!PyArg_ParseTupleAndKeywords(args, kwargs, "OOOOOOOOOOL", keywords, &lists[0], &lists[1], &lists[2],
                                     &lists[3], &lists[4], &lists[5], &lists[6], &lists[7], &lists[8], &lists[9],
                                     &resources))
        return -1;
    if (self->next_start != NULL) {
        PyErr_SetString(PyExc_RuntimeError, "a maze is set up once");
        return -1;
    }
    int64_t **targets[] = {&self->next_start, &self->next_other, &self->next_edge, &self->node_resource,
                           &self->column, &self->at_x, &self->at_y, &self->link_start, &self->link_node,
                           &self->link_resource};
    static const char *names[] = {"next_start", "next_other", "next_edge", "node_resource", "column", "at_x", "at_y",
                                  "link_start", "link_node", "link_resource"};
    int64_t lengths[10];
    for (int index = 0; index < 10; index++) {
        *targets[index] = read_integers(lists[index], names[index], &lengths[index]);
        if (*targets[index] == NULL)
            return -1;
    }
    int64_t real = lengths[3];
    if (real == 0) {
        PyErr_SetString(PyExc_ValueError, "the grid has no nodes");
        return -1;
    }
    if (lengths[0] != real + 1 || lengths[4] != real || lengths[5] != real || lengths[6] != real) {
        PyErr_SetString(PyExc_ValueError, "the node lists differ in length");
        return -1;
    }
    if (lengths[1] != lengths[2] || lengths[8] != lengths[9]) {
        PyErr_SetString(PyExc_ValueError, "the neighbour or link lists differ in length");
        return -1;
    }
    int64_t virtual_count = lengths[7] - 1;
    self->real = real;
    self->total = real + virtual_count;
    self->resources = resources;
    if (resources < 1 || check_start(self->next_start, lengths[0], lengths[1], "next_start") ||
        check_start(self->link_start, lengths[7], lengths[8], "link_start") ||
        check_range(self->next_other, lengths[1], 0, real, "next_other") ||
        check_range(self->next_edge, lengths[2], 0, resources, "next_edge") ||
        check_range(self->node_resource, real, 0, resources, "node_resource") ||
        check_range(self->link_node, lengths[8], 0, real, "link_node") ||
        check_range(self->link_resource, lengths[9], -1, resources, "link_resource")) {
        if (resources < 1 && !PyErr_Occurred())
            PyErr_SetString(PyExc_ValueError, "the grid has no resources");
        return -1;
    }
    int64_t total = self->total;
    self->seen = PyMem_Calloc(total, sizeof(uint64_t));
    self->finished = PyMem_Calloc(total, sizeof(uint64_t));
    self->wanted = PyMem_Calloc(total, sizeof(uint64_t));
    self->listed = PyMem_Calloc(total, sizeof(uint64_t));
    self->best = PyMem_Calloc(total, sizeof(double));
    self->came_from = PyMem_Calloc(total, sizeof(int64_t));
    self->came_first = PyMem_Calloc(total, sizeof(int64_t));
    self->came_second = PyMem_Calloc(total, sizeof(int64_t));
    self->came_count = PyMem_Calloc(total, sizeof(int8_t));
    self->entry_head = PyMem_Calloc(real, sizeof(int64_t));
    self->entry_tail = PyMem_Calloc(real, sizeof(int64_t));
    if (!self->seen || !self->finished || !self->wanted || !self->listed || !self->best || !self->came_from ||
        !self->came_first || !self->came_second || !self->came_count || !self->entry_head || !self->entry_tail) {
        PyErr_NoMemory();
        return -1;
    }
    self->ready = 1;
    return 0;
}

/* the heap: least key first, then the earliest push */

static int
heap_less(const Entry *a, const Entry *b)
{
    if (a->key < b->key)
        return 1;
    if (b->key < a->key)
        return 0;
    return a->counter < b->counter;
}

static int
heap_push(Maze *self, double key, int64_t counter, int64_t node)
{
    if (self->heap_size == self->heap_capacity) {
        int64_t capacity = self->heap_capacity ? 2 * self->heap_capacity : 1024;
        Entry *grown = PyMem_Realloc(self->heap, sizeof(Entry) * capacity);
        if (grown == NULL) {
            PyErr_NoMemory();
            return -1;
        }
        self->heap = grown;
        self->heap_capacity = capacity;
    }
    Entry item = {key, counter, node};
    int64_t hole = self->heap_size++;
    while (hole > 0) {
        int64_t parent = (hole - 1) / 2;
        if (!heap_less(&item, &self->heap[parent]))
            break;
        self->heap[hole] = self->heap[parent];
        hole = parent;
    }
    self->heap[hole] = item;
    return 0;
}

static Entry
heap_pop(Maze *self)
{
    Entry top = self->heap[0];
    Entry last = self->heap[--self->heap_size];
    int64_t hole = 0, size = self->heap_size;
    for (;;) {
        int64_t child = 2 * hole + 1;
        if (child >= size)
            break;
        if (child + 1 < size && heap_less(&self->heap[child + 1], &self->heap[child]))
            child++;
        if (!heap_less(&self->heap[child], &last))
            break;
        self->heap[hole] = self->heap[child];
        hole = child;
    }
    if (size > 0)
        self->heap[hole] = last;
    return top;
}

/* the target links of the search, by the real node they enter from */

static int
entry_add(Maze *self, int64_t node, int64_t virtual_node, int64_t resource)
{
    if (self->entry_size == self->entry_capacity) {
        int64_t capacity = self->entry_capacity ? 2 * self->entry_capacity : 256;
        int64_t *next = PyMem_Realloc(self->entry_next, sizeof(int64_t) * capacity);
        if (next != NULL)
            self->entry_next = next;
        int64_t *virtuals = PyMem_Realloc(self->entry_virtual, sizeof(int64_t) * capacity);
        if (virtuals != NULL)
            self->entry_virtual = virtuals;
        int64_t *resources = PyMem_Realloc(self->entry_resource, sizeof(int64_t) * capacity);
        if (resources != NULL)
            self->entry_resource = resources;
        if (next == NULL || virtuals == NULL || resources == NULL) {
            PyErr_NoMemory();
            return -1;
        }
        self->entry_capacity = capacity;
    }
    int64_t slot = self->entry_size++;
    self->entry_next[slot] = -1;
    self->entry_virtual[slot] = virtual_node;
    self->entry_resource[slot] = resource;
    if (self->listed[node] != self->search) {
        self->listed[node] = self->search;
        self->entry_head[node] = slot;
    } else {
        self->entry_next[self->entry_tail[node]] = slot;
    }
    self->entry_tail[node] = slot;
    return 0;
}

/* node ids of a Python iterable, sorted and without repeats */

static int
compare_integers(const void *a, const void *b)
{
    int64_t x = *(const int64_t *)a, y = *(const int64_t *)b;
    return (x > y) - (x < y);
}

static int64_t *
sorted_ids(PyObject *iterable, const char *what, int64_t low, int64_t high, int64_t *length)
{
    PyObject *list = PySequence_List(iterable);
    if (list == NULL)
        return NULL;
    int64_t count;
    int64_t *values = read_integers(list, what, &count);
    Py_DECREF(list);
    if (values == NULL)
        return NULL;
    if (check_range(values, count, low, high, what)) {
        PyMem_Free(values);
        return NULL;
    }
    qsort(values, count, sizeof(int64_t), compare_integers);
    int64_t kept = 0;
    for (int64_t index = 0; index < count; index++)
        if (kept == 0 || values[kept - 1] != values[index])
            values[kept++] = values[index];
    *length = kept;
    return values;
}

static inline double
cost_of(const double *costs, int64_t resource)
{
    return resource < 0 ? 0.0 : costs[resource];
}

static inline int
inside(const Maze *self, int64_t node, int64_t low, int64_t high)
{
    int64_t column = self->column[node];
    return low <= column && column <= high;
}

static PyObject *
backtrack(Maze *self, int64_t node)
{
    PyObject *steps = PyList_New(0);
    if (steps == NULL)
        return NULL;
    for (;;) {
        PyObject *step;
        if (self->came_from[node] == NO_LINK) {
            step = Py_BuildValue("(L())", (long long)node);
            if (step == NULL || PyList_Append(steps, step)) {
                Py_XDECREF(step);
                Py_DECREF(steps);
                return NULL;
            }
            Py_DECREF(step);
            break;
        }
        int64_t previous = self->came_from[node];
        if (self->came_count[node] == 1)
            step = Py_BuildValue("(L(L))", (long long)node, (long long)self->came_first[node]);
        else
            step = Py_BuildValue("(L(LL))", (long long)node, (long long)self->came_first[node],
                                 (long long)self->came_second[node]);
        if (step == NULL || PyList_Append(steps, step)) {
            Py_XDECREF(step);
            Py_DECREF(steps);
            return NULL;
        }
        Py_DECREF(step);
        if (previous >= self->real) {
            step = Py_BuildValue("(L())", (long long)previous);
            if (step == NULL || PyList_Append(steps, step)) {
                Py_XDECREF(step);
                Py_DECREF(steps);
                return NULL;
            }
            Py_DECREF(step);
            break;
        }
        node = previous;
    }
    if (PyList_Reverse(steps)) {
        Py_DECREF(steps);
        return NULL;
    }
    return steps;
}

/* one search: from the tree and the source links to the cheapest target link */

typedef struct {
    int64_t low_x, high_x, low_y, high_y;
    int64_t counter;
} Bounds;

static int
visit(Maze *self, Bounds *bounds, int64_t node, double total, int64_t from, int count, int64_t first,
      int64_t second)
{
    if (!(total < (self->seen[node] == self->search ? self->best[node] : INFINITY)))
        return 0;
    self->seen[node] = self->search;
    self->best[node] = total;
    self->came_from[node] = from;
    self->came_count[node] = (int8_t)count;
    self->came_first[node] = first;
    self->came_second[node] = second;
    double guess = 0.0;
    if (node < self->real) {
        int64_t x = self->at_x[node], y = self->at_y[node];
        int64_t dx = x < bounds->low_x ? bounds->low_x - x : x > bounds->high_x ? x - bounds->high_x : 0;
        int64_t dy = y < bounds->low_y ? bounds->low_y - y : y > bounds->high_y ? y - bounds->high_y : 0;
        guess = (double)(dx + dy) * 0.9;
    }
    return heap_push(self, total + guess, bounds->counter++, node);
}

static PyObject *
maze_search(Maze *self, PyObject *args, PyObject *kwargs)
{
    static char *keywords[] = {"costs", "tree", "sources", "targets", "low", "high", NULL};
    PyObject *costs_object, *tree_object, *sources_object, *targets_object;
    long long low, high;
    if (!PyArg_ParseTupleAndKeywords(args, kwargs, "OOOOLL", keywords, &costs_object, &tree_object, &sources_object,
                                     &targets_object, &low, &high))
        return NULL;
    if (!self->ready) {
        PyErr_SetString(PyExc_RuntimeError, "the maze was never set up");
        return NULL;
    }
    Py_buffer view;
    if (PyObject_GetBuffer(costs_object, &view, PyBUF_C_CONTIGUOUS | PyBUF_FORMAT))
        return NULL;
    PyObject *result = NULL;
    int64_t *tree = NULL, *sources = NULL, *targets = NULL;
    int64_t tree_count, source_count, target_count;
    if (view.itemsize != sizeof(double) || view.format == NULL || strcmp(view.format, "d") != 0 ||
        view.len / (Py_ssize_t)sizeof(double) < self->resources) {
        PyErr_SetString(PyExc_ValueError, "costs must be float64, one for each resource");
        goto done;
    }
    const double *costs = view.buf;
    tree = sorted_ids(tree_object, "tree", 0, self->real, &tree_count);
    if (tree == NULL)
        goto done;
    sources = sorted_ids(sources_object, "sources", self->real, self->total, &source_count);
    if (sources == NULL)
        goto done;
    targets = sorted_ids(targets_object, "targets", self->real, self->total, &target_count);
    if (targets == NULL)
        goto done;

    self->search++;
    self->entry_size = 0;
    self->heap_size = 0;
    uint64_t search = self->search;
    Bounds bounds = {INT64_MAX, INT64_MIN, INT64_MAX, INT64_MIN, 0};
    for (int64_t index = 0; index < target_count; index++) {
        int64_t virtual_node = targets[index];
        self->wanted[virtual_node] = search;
        int64_t slot = virtual_node - self->real;
        for (int64_t link = self->link_start[slot]; link < self->link_start[slot + 1]; link++) {
            int64_t node = self->link_node[link];
            if (!inside(self, node, low, high))
                continue;
            if (entry_add(self, node, virtual_node, self->link_resource[link]))
                goto done;
            int64_t x = self->at_x[node], y = self->at_y[node];
            bounds.low_x = x < bounds.low_x ? x : bounds.low_x;
            bounds.high_x = x > bounds.high_x ? x : bounds.high_x;
            bounds.low_y = y < bounds.low_y ? y : bounds.low_y;
            bounds.high_y = y > bounds.high_y ? y : bounds.high_y;
        }
    }
    if (self->entry_size == 0) {
        PyErr_SetString(PyExc_ValueError, "no target has a link inside the window");
        goto done;
    }

    for (int64_t index = 0; index < tree_count; index++)
        if (visit(self, &bounds, tree[index], 0.0, NO_LINK, 0, 0, 0))
            goto done;
    for (int64_t index = 0; index < source_count; index++) {
        int64_t virtual_node = sources[index], slot = virtual_node - self->real;
        for (int64_t link = self->link_start[slot]; link < self->link_start[slot + 1]; link++) {
            int64_t node = self->link_node[link];
            if (!inside(self, node, low, high))
                continue;
            int64_t resource = self->link_resource[link], own = self->node_resource[node];
            double total = cost_of(costs, resource) + costs[own];
            if (total < INFINITY && visit(self, &bounds, node, total, virtual_node, 2, resource, own))
                goto done;
        }
    }

    while (self->heap_size > 0) {
        int64_t node = heap_pop(self).node;
        if (self->finished[node] == search)
            continue;
        self->finished[node] = search;
        if (self->wanted[node] == search) {
            PyObject *steps = backtrack(self, node);
            if (steps != NULL) {
                result = Py_BuildValue("(LN)", (long long)node, steps);
            }
            goto done;
        }
        if (node >= self->real)
            continue;
        double here = self->best[node];
        if (self->listed[node] == search)
            for (int64_t slot = self->entry_head[node]; slot >= 0; slot = self->entry_next[slot]) {
                double cost = cost_of(costs, self->entry_resource[slot]);
                if (cost < INFINITY &&
                    visit(self, &bounds, self->entry_virtual[slot], here + cost, node, 1, self->entry_resource[slot], 0))
                    goto done;
            }
        for (int64_t link = self->next_start[node]; link < self->next_start[node + 1]; link++) {
            int64_t other = self->next_other[link];
            if (!inside(self, other, low, high))
                continue;
            int64_t edge = self->next_edge[link], own = self->node_resource[other];
            double total = here + costs[edge] + costs[own];
            if (total < INFINITY && visit(self, &bounds, other, total, node, 2, edge, own))
                goto done;
        }
    }
    result = Py_None;
    Py_INCREF(result);

done:
    PyMem_Free(tree);
    PyMem_Free(sources);
    PyMem_Free(targets);
    PyBuffer_Release(&view);
    return result;
}

static PyObject *
maze_reaching(Maze *self, PyObject *args)
{
    PyObject *virtuals_object;
    long long low, high;
    if (!PyArg_ParseTuple(args, "OLL", &virtuals_object, &low, &high))
        return NULL;
    if (!self->ready) {
        PyErr_SetString(PyExc_RuntimeError, "the maze was never set up");
        return NULL;
    }
    PyObject *fast = PySequence_Fast(virtuals_object, "virtual nodes");
    if (fast == NULL)
        return NULL;
    PyObject *found = PyList_New(0);
    Py_ssize_t count = PySequence_Fast_GET_SIZE(fast);
    for (Py_ssize_t index = 0; found != NULL && index < count; index++) {
        PyObject *item = PySequence_Fast_GET_ITEM(fast, index);
        long long virtual_node = PyLong_AsLongLong(item);
        if (virtual_node == -1 && PyErr_Occurred()) {
            Py_CLEAR(found);
            break;
        }
        if (virtual_node < self->real || virtual_node >= self->total) {
            PyErr_Format(PyExc_ValueError, "%lld is no virtual node", virtual_node);
            Py_CLEAR(found);
            break;
        }
        int64_t slot = virtual_node - self->real;
        for (int64_t link = self->link_start[slot]; link < self->link_start[slot + 1]; link++)
            if (inside(self, self->link_node[link], low, high)) {
                if (PyList_Append(found, item))
                    Py_CLEAR(found);
                break;
            }
    }
    Py_DECREF(fast);
    return found;
}

static PyMethodDef maze_methods[] = {
    {"search", (PyCFunction)(void (*)(void))maze_search, METH_VARARGS | METH_KEYWORDS,
     "search(costs, tree, sources, targets, low, high) -> (target, steps) or None"},
    {"reaching", (PyCFunction)maze_reaching, METH_VARARGS,
     "reaching(virtuals, low, high) -> the virtual nodes with a link inside the columns low to high"},
    {NULL, NULL, 0, NULL},
};

static PyTypeObject MazeType = {
    PyVarObject_HEAD_INIT(NULL, 0)
    .tp_name = "sulvo._maze.Maze",
    .tp_basicsize = sizeof(Maze),
    .tp_flags = Py_TPFLAGS_DEFAULT,
    .tp_doc = "The router's grid as flat lists, searched by A*.",
    .tp_new = PyType_GenericNew,
    .tp_init = (initproc)maze_init,
    .tp_dealloc = (destructor)maze_dealloc,
    .tp_methods = maze_methods,
};

/* whether a rectangle and a row's (x1, y1, x2, y2 from its second place) touch or come closer than space */

static inline int
within(int64_t x1, int64_t y1, int64_t x2, int64_t y2, const int64_t *row, int64_t space)
{
    int64_t dx = (x1 > row[1] ? x1 : row[1]) - (x2 < row[3] ? x2 : row[3]);
    int64_t dy = (y1 > row[2] ? y1 : row[2]) - (y2 < row[4] ? y2 : row[4]);
    dx = dx > 0 ? dx : 0;
    dy = dy > 0 ? dy : 0;
    return (dx == 0 && dy == 0) || dx * dx + dy * dy < space * space;
}

/* arrays shared with numpy */

static int
get_array(PyObject *object, Py_buffer *view, char kind, int writable, Py_ssize_t length, const char *what)
{
    if (PyObject_GetBuffer(object, view, PyBUF_C_CONTIGUOUS | PyBUF_FORMAT | (writable ? PyBUF_WRITABLE : 0)))
        return -1;
    const char *format = view->format ? view->format : "B";
    if (*format == '<' || *format == '=' || *format == '@')
        format++;
    int integer = kind == 'q' && (strcmp(format, "q") == 0 || strcmp(format, "l") == 0);
    int real = kind == 'd' && strcmp(format, "d") == 0;
    if (view->itemsize != 8 || !(integer || real) ||
        (length >= 0 && view->len / 8 != length)) {
        if (length >= 0)
            PyErr_Format(PyExc_ValueError, "%s must be %s, %zd long", what, kind == 'q' ? "int64" : "float64",
                         length);
        else
            PyErr_Format(PyExc_ValueError, "%s must be %s", what, kind == 'q' ? "int64" : "float64");
        PyBuffer_Release(view);
        return -1;
    }
    return 0;
}

/* resources whose shapes come closer than their layer's space, found when first asked for */

typedef struct {
    PyObject_HEAD
    int64_t count, shapes, layers;
    int64_t *rows;              /* layer, x1, y1, x2, y2, resource; sorted by layer, then x1 */
    /* each layer cut into bands of rows; a bin holds the rows that reach into one band of one layer,
       sorted by x1, with its widest shape */
    int64_t bands, band_low, band_height;
    int64_t *bin_start, *bin_rows, *bin_widest;
    int64_t *spaces, *owners;
    int64_t *own_start, *own_rows;   /* each resource's rows */
    int64_t **found;            /* each resource's conflicts once asked for, NULL before */
    int64_t *found_count;
    int64_t *scratch;
    int64_t scratch_capacity;
    uint64_t *met;              /* the search in which a resource was last met */
    uint64_t search;
    int ready;                  /* set up in full */
} Conflicts;

static const int64_t *sort_rows;

static int
compare_shapes(const void *a, const void *b)
{
    const int64_t *x = sort_rows + 6 * *(const int64_t *)a, *y = sort_rows + 6 * *(const int64_t *)b;
    if (x[0] != y[0])
        return (x[0] > y[0]) - (x[0] < y[0]);
    if (x[1] != y[1])
        return (x[1] > y[1]) - (x[1] < y[1]);
    return (*(const int64_t *)a > *(const int64_t *)b) - (*(const int64_t *)a < *(const int64_t *)b);
}

static void
conflicts_dealloc(Conflicts *self)
{
    if (self->found != NULL)
        for (int64_t index = 0; index < self->count; index++)
            PyMem_Free(self->found[index]);
    PyMem_Free(self->found);
    PyMem_Free(self->found_count);
    PyMem_Free(self->rows);
    PyMem_Free(self->bin_start);
    PyMem_Free(self->bin_rows);
    PyMem_Free(self->bin_widest);
    PyMem_Free(self->spaces);
    PyMem_Free(self->owners);
    PyMem_Free(self->own_start);
    PyMem_Free(self->own_rows);
    PyMem_Free(self->scratch);
    PyMem_Free(self->met);
    Py_TYPE(self)->tp_free((PyObject *)self);
}

#define BANDS 16

static void
band_range(const Conflicts *self, int64_t low, int64_t high, int64_t *first, int64_t *last)
{
    int64_t from = (low - self->band_low) / self->band_height, to = (high - self->band_low) / self->band_height;
    if (low < self->band_low)
        from = 0;
    if (high < self->band_low)
        to = -1;
    *first = from < 0 ? 0 : from;
    *last = to >= self->bands ? self->bands - 1 : to;
}

static int
conflicts_bin(Conflicts *self)
{
    int64_t low = INT64_MAX, high = INT64_MIN;
    for (int64_t index = 0; index < self->shapes; index++) {
        const int64_t *row = self->rows + 6 * index;
        low = row[2] < low ? row[2] : low;
        high = row[4] > high ? row[4] : high;
    }
    if (self->shapes == 0)
        low = high = 0;
    self->bands = BANDS;
    self->band_low = low;
    self->band_height = (high - low) / BANDS + 1;
    int64_t bins = self->layers * self->bands;
    self->bin_start = PyMem_Calloc(bins + 1, sizeof(int64_t));
    self->bin_widest = PyMem_Calloc(bins, sizeof(int64_t));
    int64_t *fill = PyMem_Calloc(bins, sizeof(int64_t));
    if (self->bin_start == NULL || self->bin_widest == NULL || fill == NULL) {
        PyMem_Free(fill);
        PyErr_NoMemory();
        return -1;
    }
    for (int pass = 0; pass < 2; pass++) {
        for (int64_t index = 0; index < self->shapes; index++) {
            const int64_t *row = self->rows + 6 * index;
            int64_t first, last;
            band_range(self, row[2], row[4], &first, &last);
            for (int64_t band = first; band <= last; band++) {
                int64_t bin = row[0] * self->bands + band;
                if (pass == 0) {
                    self->bin_start[bin + 1]++;
                    if (row[3] - row[1] > self->bin_widest[bin])
                        self->bin_widest[bin] = row[3] - row[1];
                } else {
                    self->bin_rows[self->bin_start[bin] + fill[bin]++] = index;
                }
            }
        }
        if (pass == 0) {
            for (int64_t bin = 0; bin < bins; bin++)
                self->bin_start[bin + 1] += self->bin_start[bin];
            self->bin_rows = PyMem_Malloc(sizeof(int64_t) * (self->bin_start[bins] ? self->bin_start[bins] : 1));
            if (self->bin_rows == NULL) {
                PyMem_Free(fill);
                PyErr_NoMemory();
                return -1;
            }
        }
    }
    PyMem_Free(fill);
    return 0;
}

static int
conflicts_init(Conflicts *self, PyObject *args, PyObject *kwargs)
{
    static char *keywords[] = {"shapes", "spaces", "owners", NULL};
    PyObject *shapes_object, *spaces_object, *owners_object;
    if (!PyArg_ParseTupleAndKeywords(args, kwargs, "OOO", keywords, &shapes_object, &spaces_object, &owners_object))
        return -1;
    if (self->rows != NULL) {
        PyErr_SetString(PyExc_RuntimeError, "a conflict table is set up once");
        return -1;
    }
    Py_buffer shapes_view;
    if (get_array(shapes_object, &shapes_view, 'q', 0, -1, "shapes"))
        return -1;
    int64_t length;
    self->spaces = read_integers(spaces_object, "spaces", &self->layers);
    self->owners = self->spaces ? read_integers(owners_object, "owners", &self->count) : NULL;
    if (self->owners == NULL) {
        PyBuffer_Release(&shapes_view);
        return -1;
    }
    length = shapes_view.len / 8;
    if (length % 6 || self->layers < 1) {
        PyBuffer_Release(&shapes_view);
        PyErr_SetString(PyExc_ValueError, "shapes must be rows of layer, x1, y1, x2, y2, resource");
        return -1;
    }
    int64_t shapes = self->shapes = length / 6;
    const int64_t *given = shapes_view.buf;
    for (int64_t index = 0; index < shapes; index++) {
        const int64_t *row = given + 6 * index;
        if (row[0] < 0 || row[0] >= self->layers || row[5] < 0 || row[5] >= self->count || row[1] > row[3] ||
            row[2] > row[4]) {
            PyBuffer_Release(&shapes_view);
            PyErr_Format(PyExc_ValueError, "shape %lld is garbled", (long long)index);
            return -1;
        }
    }
    for (int64_t index = 0; index < self->layers; index++)
        if (self->spaces[index] < 0) {
            PyBuffer_Release(&shapes_view);
            PyErr_SetString(PyExc_ValueError, "a negative space");
            return -1;
        }
    int64_t *order = PyMem_Malloc(sizeof(int64_t) * (shapes ? shapes : 1));
    self->rows = PyMem_Malloc(sizeof(int64_t) * 6 * (shapes ? shapes : 1));
    self->own_start = PyMem_Calloc(self->count + 1, sizeof(int64_t));
    self->own_rows = PyMem_Malloc(sizeof(int64_t) * (shapes ? shapes : 1));
    self->found = PyMem_Calloc(self->count ? self->count : 1, sizeof(int64_t *));
    self->found_count = PyMem_Calloc(self->count ? self->count : 1, sizeof(int64_t));
    self->met = PyMem_Calloc(self->count ? self->count : 1, sizeof(uint64_t));
    if (!order || !self->rows || !self->own_start || !self->own_rows ||
        !self->found || !self->found_count || !self->met) {
        PyMem_Free(order);
        PyBuffer_Release(&shapes_view);
        PyErr_NoMemory();
        return -1;
    }
    for (int64_t index = 0; index < shapes; index++)
        order[index] = index;
    sort_rows = given;
    qsort(order, shapes, sizeof(int64_t), compare_shapes);
    for (int64_t index = 0; index < shapes; index++)
        memcpy(self->rows + 6 * index, given + 6 * order[index], 6 * sizeof(int64_t));
    PyMem_Free(order);
    PyBuffer_Release(&shapes_view);
    for (int64_t index = 0; index < shapes; index++) {
        const int64_t *row = self->rows + 6 * index;
        self->own_start[row[5] + 1]++;
    }
    for (int64_t index = 0; index < self->count; index++)
        self->own_start[index + 1] += self->own_start[index];
    int64_t *fill = PyMem_Calloc(self->count ? self->count : 1, sizeof(int64_t));
    if (fill == NULL) {
        PyErr_NoMemory();
        return -1;
    }
    for (int64_t index = 0; index < shapes; index++) {
        int64_t resource = self->rows[6 * index + 5];
        self->own_rows[self->own_start[resource] + fill[resource]++] = index;
    }
    PyMem_Free(fill);
    if (conflicts_bin(self))
        return -1;
    self->ready = 1;
    return 0;
}

static int
scratch_add(Conflicts *self, int64_t *size, int64_t value)
{
    if (*size == self->scratch_capacity) {
        int64_t capacity = self->scratch_capacity ? 2 * self->scratch_capacity : 1024;
        int64_t *grown = PyMem_Realloc(self->scratch, sizeof(int64_t) * capacity);
        if (grown == NULL) {
            PyErr_NoMemory();
            return -1;
        }
        self->scratch = grown;
        self->scratch_capacity = capacity;
    }
    self->scratch[(*size)++] = value;
    return 0;
}

/* the first place in a bin whose row's x1 is at least x */
static int64_t
first_in_bin(const Conflicts *self, int64_t bin, int64_t x)
{
    int64_t low = self->bin_start[bin], high = self->bin_start[bin + 1];
    while (low < high) {
        int64_t middle = low + (high - low) / 2;
        if (self->rows[6 * self->bin_rows[middle] + 1] < x)
            low = middle + 1;
        else
            high = middle;
    }
    return low;
}

static int
conflicts_find(Conflicts *self, int64_t resource)
{
    if (self->found[resource] != NULL)
        return 0;
    int64_t size = 0;
    int64_t owner = self->owners[resource];
    /* each other resource once, in the order first met */
    self->search++;
    for (int64_t slot = self->own_start[resource]; slot < self->own_start[resource + 1]; slot++) {
        const int64_t *a = self->rows + 6 * self->own_rows[slot];
        int64_t layer = a[0], space = self->spaces[layer];
        int64_t first, last;
        band_range(self, a[2] - space, a[4] + space, &first, &last);
        for (int64_t band = first; band <= last; band++) {
            int64_t bin = layer * self->bands + band, end = self->bin_start[bin + 1];
            for (int64_t place = first_in_bin(self, bin, a[1] - space - self->bin_widest[bin]); place < end; place++) {
                const int64_t *b = self->rows + 6 * self->bin_rows[place];
                if (b[1] > a[3] + space)
                    break;
                int64_t other = b[5];
                if (other == resource || self->met[other] == self->search ||
                    (owner != 0 && self->owners[other] == owner))
                    continue;
                if (within(a[1], a[2], a[3], a[4], b, space)) {
                    self->met[other] = self->search;
                    if (scratch_add(self, &size, other))
                        return -1;
                }
            }
        }
    }
    int64_t *stored = PyMem_Malloc(sizeof(int64_t) * (size ? size : 1));
    if (stored == NULL) {
        PyErr_NoMemory();
        return -1;
    }
    memcpy(stored, self->scratch, sizeof(int64_t) * size);
    self->found[resource] = stored;
    self->found_count[resource] = size;
    return 0;
}

static int
conflicts_ready(Conflicts *self)
{
    if (!self->ready) {
        PyErr_SetString(PyExc_RuntimeError, "the conflict table was never set up");
        return -1;
    }
    return 0;
}

static PyObject *
conflicts_of(Conflicts *self, PyObject *argument)
{
    long long resource = PyLong_AsLongLong(argument);
    if (resource == -1 && PyErr_Occurred())
        return NULL;
    if (conflicts_ready(self))
        return NULL;
    if (resource < 0 || resource >= self->count) {
        PyErr_Format(PyExc_IndexError, "no resource %lld", resource);
        return NULL;
    }
    if (conflicts_find(self, resource))
        return NULL;
    qsort(self->found[resource], self->found_count[resource], sizeof(int64_t), compare_integers);
    PyObject *list = PyList_New(self->found_count[resource]);
    for (int64_t index = 0; list != NULL && index < self->found_count[resource]; index++) {
        PyObject *item = PyLong_FromLongLong(self->found[resource][index]);
        if (item == NULL) {
            Py_CLEAR(list);
            break;
        }
        PyList_SET_ITEM(list, index, item);
    }
    return list;
}

/* a route's resources and their conflicts, added to or taken from occupancy counts */

static PyObject *
conflicts_add(Conflicts *self, PyObject *args)
{
    PyObject *targets_object, *resources_object;
    long long sign;
    if (!PyArg_ParseTuple(args, "O!OL", &PyTuple_Type, &targets_object, &resources_object, &sign))
        return NULL;
    if (conflicts_ready(self))
        return NULL;
    Py_buffer views[4];
    Py_ssize_t target_count = PyTuple_GET_SIZE(targets_object);
    if (target_count < 1 || target_count > 4) {
        PyErr_SetString(PyExc_ValueError, "one to four occupancy arrays");
        return NULL;
    }
    Py_ssize_t taken = 0;
    PyObject *result = NULL;
    int64_t *resources = NULL;
    for (; taken < target_count; taken++)
        if (get_array(PyTuple_GET_ITEM(targets_object, taken), &views[taken], 'q', 1, self->count, "occupancy"))
            goto done;
    int64_t length;
    resources = read_integers(resources_object, "resources", &length);
    if (resources == NULL || check_range(resources, length, 0, self->count, "resources"))
        goto done;
    for (int64_t index = 0; index < length; index++)
        if (conflicts_find(self, resources[index]))
            goto done;
    for (int64_t index = 0; index < length; index++) {
        int64_t resource = resources[index];
        const int64_t *found = self->found[resource];
        for (Py_ssize_t target = 0; target < target_count; target++) {
            int64_t *array = views[target].buf;
            array[resource] += sign;
            for (int64_t slot = 0; slot < self->found_count[resource]; slot++)
                array[found[slot]] += sign;
        }
    }
    result = Py_None;
    Py_INCREF(result);

done:
    PyMem_Free(resources);
    for (Py_ssize_t index = 0; index < taken; index++)
        PyBuffer_Release(&views[index]);
    return result;
}

static PyMethodDef conflicts_methods[] = {
    {"of", (PyCFunction)conflicts_of, METH_O, "of(resource) -> the resources it conflicts with, sorted"},
    {"add", (PyCFunction)conflicts_add, METH_VARARGS,
     "add(arrays, resources, sign): sign added to each resource and its conflicts, in every array"},
    {NULL, NULL, 0, NULL},
};

static PyTypeObject ConflictsType = {
    PyVarObject_HEAD_INIT(NULL, 0)
    .tp_name = "sulvo._maze.Conflicts",
    .tp_basicsize = sizeof(Conflicts),
    .tp_flags = Py_TPFLAGS_DEFAULT,
    .tp_doc = "Conflicts between the router's resources, by their shapes and each layer's space.",
    .tp_new = PyType_GenericNew,
    .tp_init = (initproc)conflicts_init,
    .tp_dealloc = (destructor)conflicts_dealloc,
    .tp_methods = conflicts_methods,
};

/* the cost of every resource for one net, as base * (1 + history) * (1 + factor * pressure) */

static PyObject *
fill_costs(PyObject *Py_UNUSED(module), PyObject *args)
{
    PyObject *objects[8];
    long long code;
    double factor;
    int history;
    if (!PyArg_ParseTuple(args, "OOOOOOOOLdp", &objects[0], &objects[1], &objects[2], &objects[3], &objects[4],
                          &objects[5], &objects[6], &objects[7], &code, &factor, &history))
        return NULL;
    static const char *names[] = {"costs", "base", "history", "load", "keep", "own", "own_keep", "owners"};
    static const char kinds[] = {'d', 'd', 'd', 'q', 'q', 'q', 'q', 'q'};
    Py_buffer views[8];
    int held[8] = {0};
    PyObject *result = NULL;
    Py_ssize_t count = -1;
    for (int index = 0; index < 8; index++) {
        if (objects[index] == Py_None && (index == 5 || index == 6))
            continue;
        if (get_array(objects[index], &views[index], kinds[index], index == 0, count, names[index]))
            goto done;
        held[index] = 1;
        count = views[index].len / 8;
    }
    double *costs = views[0].buf;
    const double *base = views[1].buf, *past = views[2].buf;
    const int64_t *load = views[3].buf, *keep = views[4].buf, *owners = views[7].buf;
    const int64_t *own = held[5] ? views[5].buf : NULL, *own_keep = held[6] ? views[6].buf : NULL;
    for (Py_ssize_t index = 0; index < count; index++) {
        if (owners[index] != 0 && owners[index] != code) {
            costs[index] = INFINITY;
            continue;
        }
        int64_t pressure = load[index] + keep[index] - (own ? own[index] : 0) - (own_keep ? own_keep[index] : 0);
        double weight = history ? 1.0 + past[index] : 1.0;
        costs[index] = base[index] * weight * (1.0 + factor * (double)pressure);
    }
    result = Py_None;
    Py_INCREF(result);

done:
    for (int index = 0; index < 8; index++)
        if (held[index])
            PyBuffer_Release(&views[index]);
    return result;
}

/* rows of layer, x1, y1, x2, y2, space that touch a rectangle or come closer to it than the space
   (the row's own where the space given is negative) */

static PyObject *
near(PyObject *Py_UNUSED(module), PyObject *args)
{
    PyObject *rows_object;
    long long layer, x1, y1, x2, y2, space;
    if (!PyArg_ParseTuple(args, "OLLLLLL", &rows_object, &layer, &x1, &y1, &x2, &y2, &space))
        return NULL;
    Py_buffer view;
    if (get_array(rows_object, &view, 'q', 0, -1, "rows"))
        return NULL;
    PyObject *found = NULL;
    if ((view.len / 8) % 6) {
        PyErr_SetString(PyExc_ValueError, "rows must be layer, x1, y1, x2, y2, space");
        goto done;
    }
    found = PyList_New(0);
    const int64_t *rows = view.buf;
    for (int64_t index = 0; found != NULL && index < view.len / 8 / 6; index++) {
        const int64_t *row = rows + 6 * index;
        if (row[0] != layer)
            continue;
        int64_t gap = space >= 0 ? space : row[5];
        if (within(x1, y1, x2, y2, row, gap)) {
            PyObject *item = PyLong_FromLongLong(index);
            if (item == NULL || PyList_Append(found, item))
                Py_CLEAR(found);
            Py_XDECREF(item);
        }
    }

done:
    PyBuffer_Release(&view);
    return found;
}

static PyMethodDef module_methods[] = {
    {"near", near, METH_VARARGS,
     "near(rows, layer, x1, y1, x2, y2, space) -> the rows that touch the rectangle or come closer than space"},
    {"fill_costs", fill_costs, METH_VARARGS,
     "fill_costs(costs, base, history, load, keep, own, own_keep, owners, code, factor, history_on)"},
    {NULL, NULL, 0, NULL},
};

static struct PyModuleDef module = {
    PyModuleDef_HEAD_INIT,
    .m_name = "sulvo._maze",
    .m_size = -1,
    .m_methods = module_methods,
};

PyMODINIT_FUNC
PyInit__maze(void)
{
    if (PyType_Ready(&MazeType) < 0 || PyType_Ready(&ConflictsType) < 0)
        return NULL;
    PyObject *created = PyModule_Create(&module);
    if (created == NULL)
        return NULL;
    Py_INCREF(&MazeType);
    if (PyModule_AddObject(created, "Maze", (PyObject *)&MazeType) < 0) {
        Py_DECREF(&MazeType);
        Py_DECREF(created);
        return NULL;
    }
    Py_INCREF(&ConflictsType);
    if (PyModule_AddObject(created, "Conflicts", (PyObject *)&ConflictsType) < 0) {
        Py_DECREF(&ConflictsType);
        Py_DECREF(created);
        return NULL;
    }
    return created;
}
